# schedinterp build: xschem netlists, the controller for d_cosim, tests

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bootsw cdac6 cdac7 sacmp sacmp_p dynamp
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl test clean
all: netlists rtl

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist is checked
build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $(@D)/$*.log; echo "no subcircuit $* in $@"; exit 1; }

clean:
	rm -rf build

# controller compiled for d_cosim
rtl: build/rtl/sar_ctrl_cosim.vvp

build/rtl/sar_ctrl_cosim.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# unit tests of the measurement code and the controller's quick check
test: rtl
	python3 -m pytest -q tests
