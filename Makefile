CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist rx205 test check signoff codes crossings clean

all: rx205

netlist:
	tclsh tools/netlist.tcl

rx205: netlist
	signoff sim signoff/easel_octet.toml rx205 --corner tt

# Own tests first, then the sign-off of every configuration
test: netlist check signoff

check:
	tclsh tests/all.tcl

signoff: netlist
	tclsh tools/signoff_all.tcl $(CONFIGS)

codes: netlist
	tclsh tools/csb_iterate.tcl

# Short benches at the crossings, run by hand and never by CI
crossings: netlist
	tclsh tools/crossings.tcl

clean:
	rm -rf build
