CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout $(addprefix layout-,$(DRAWN)) layout-png rx205 test check signoff codes crossings s11 lo blocker blocker-tran outputs emission-receiver lo-range plots datasheet clean

all: rx205

netlist:
	tclsh tools/netlist.tcl

rx205: netlist layout
	signoff sim signoff/easel_octet.toml rx205 --corner tt

# Own tests first, then the sign-off of every configuration
test: netlist check signoff

check:
	tclsh tests/all.tcl

signoff: netlist layout
	tclsh tools/signoff_all.tcl $(CONFIGS)

# Drawn cells; each has layout/CELL.tcl and is extracted by layout/extract.tcl
DRAWN := mixer_core bb_amp csb_phase
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(addprefix layout-,$(DRAWN))

layout-%: netlist
	mkdir -p build/layout
	rm -f build/layout/$*.gds build/layout/$*.spice
	$(MAGIC) layout/$*.tcl build/layout/$*.gds </dev/null >build/layout/$*_draw.log 2>&1 \
		|| (tail -20 build/layout/$*_draw.log; exit 1)
	test -s build/layout/$*.gds || (tail -20 build/layout/$*_draw.log; exit 1)
	$(MAGIC) layout/extract.tcl $* </dev/null >build/layout/$*_extract.log 2>&1 \
		|| (tail -20 build/layout/$*_extract.log; exit 1)
	test -s build/layout/$*.spice || (tail -20 build/layout/$*_extract.log; exit 1)

layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py build/layout/mixer_core.gds doc/mixer_core_layout.png
	$(PYTHON_EXE) layout/layout_png.py build/layout/bb_amp.gds doc/bb_amp_layout.png
	$(PYTHON_EXE) layout/layout_png.py build/layout/csb_phase.gds doc/csb_phase_layout.png

codes: netlist layout
	tclsh tools/csb_iterate.tcl

# Short benches at the crossings, run by hand and never by CI
crossings: netlist layout
	tclsh tools/crossings.tcl

# Model sweeps at every corner, run by hand and never by CI; lo sweeps the
# LO with the tones 5 MHz above it and its third harmonic
s11: netlist layout
	tclsh tools/model_plots.tcl s11

blocker: netlist layout
	tclsh tools/model_plots.tcl blocker

lo: netlist layout
	tclsh tools/model_plots.tcl lo

# Blocker compression on the whole receiver at every corner, run by hand and
# never by CI; make blocker reads its 1 dB points
blocker-tran: netlist layout
	tclsh tools/blocker_tran.tcl tt ss_hot ss_cold ff_cold

# Output figures of rx205 at reltol = 1e-4 at every corner, run by hand and
# never by CI, two runs at a time
outputs: netlist layout
	tclsh tools/outputs.tcl doc/outputs.md

# LO lines of the whole receiver at tt beside lo_emission's, run by hand and
# never by CI
emission-receiver: netlist layout
	tclsh tools/emission_receiver.tcl doc/emission.md

# Whole receiver and LO path at both clk_in edges (MHz) at every corner, run
# by hand and never by CI, two runs at a time; make lo plots the points
LO_RANGE ?= 720 880

lo-range: netlist layout
	tclsh tools/lo_range.tcl run $(LO_RANGE)

# Datasheet figures from a finished sign-off run, named by RUN_NAME
RUN ?= build/signoff/easel_octet
RUN_NAME ?= the sign-off run in $(RUN)

plots:
	tclsh tools/plot_loopgain.tcl $(RUN)/spec/amp_loop/ff_cold "Eigenmode loop gains, deep code, ff_cold" doc/loopgain.png

datasheet:
	tclsh tools/datasheet.tcl doc/datasheet.template.md $(RUN)/spec/values.csv "$(RUN_NAME)" doc/datasheet.md

clean:
	rm -rf build
