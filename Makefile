CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout layout-png rx205 test check signoff codes crossings s11 blocker blocker-tran plots datasheet clean

all: rx205

netlist:
	tclsh tools/netlist.tcl

rx205: netlist
	signoff sim signoff/easel_octet.toml rx205 --corner tt

# Own tests first, then the sign-off of every configuration
test: netlist check signoff

check:
	tclsh tests/all.tcl

signoff: netlist layout
	tclsh tools/signoff_all.tcl $(CONFIGS)

layout: netlist
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/mixer_core.tcl build/layout/mixer_core.gds </dev/null >build/layout/magic.log 2>&1 \
		|| (tail -20 build/layout/magic.log; exit 1)
	test -s build/layout/mixer_core.gds
	rm -f build/layout/mixer_core.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/extract.tcl </dev/null >build/layout/extract.log 2>&1 \
		|| (tail -20 build/layout/extract.log; exit 1)
	test -s build/layout/mixer_core.spice

layout-png: layout
	$(PYTHON_EXE) layout/mixer_core_png.py build/layout/mixer_core.gds doc/mixer_core_layout.png

codes: netlist
	tclsh tools/csb_iterate.tcl

# Short benches at the crossings, run by hand and never by CI
crossings: netlist
	tclsh tools/crossings.tcl

# Model sweeps at every corner, run by hand and never by CI
s11: netlist
	tclsh tools/model_plots.tcl s11

blocker: netlist
	tclsh tools/model_plots.tcl blocker

# Blocker compression on the whole receiver at tt and ss_hot, run by hand and
# never by CI; make blocker reads its 1 dB points
blocker-tran: netlist
	tclsh tools/blocker_tran.tcl tt ss_hot

# Datasheet figures from a finished sign-off run, named by RUN_NAME
RUN ?= build/signoff/easel_octet
RUN_NAME ?= the sign-off run in $(RUN)

plots:
	tclsh tools/plot_loopgain.tcl $(RUN)/spec/amp_loop/ff_cold "Eigenmode loop gains, deep code, ff_cold" doc/loopgain.png

datasheet:
	tclsh tools/datasheet.tcl doc/datasheet.template.md $(RUN)/spec/values.csv "$(RUN_NAME)" doc/datasheet.md

clean:
	rm -rf build
