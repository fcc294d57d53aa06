# schedinterp build: xschem netlists, the controller for d_cosim, tests

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bootsw cdac6 cdac7 sacmp sacmp_p dynamp bitlatch
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl layout layout-png test converter-tt crossings mismatch clean flow
all: netlists rtl layout model

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist is checked
build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $(@D)/$*.log; echo "no subcircuit $* in $@"; exit 1; }

clean:
	rm -rf build

# layout: Magic draws the amplifier with the kit's device generators
PYTHON_EXE ?= python3
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/gds/dynamp.gds

build/gds/dynamp.gds: layout/dynamp.tcl
	@mkdir -p $(@D)
	@rm -f $@
	GDS_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/dynamp.log 2>&1
	@test -s $@ || { tail -20 $(@D)/dynamp.log; echo "no GDS from $<"; exit 1; }

# picture of the layout for the notes
layout-png: build/gds/dynamp.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/dynamp_layout.png 900

# controller compiled for d_cosim
rtl: build/rtl/sar_ctrl_cosim.vvp

build/rtl/sar_ctrl_cosim.vvp: rtl/fine_sar.sv rtl/sar_cal.sv rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# Python packages of the measurement code
build/.python-deps: requirements.txt
	@mkdir -p $(@D)
	python3 -m pip install -q -r requirements.txt
	@touch $@

# unit tests of the measurement code
test: build/.python-deps rtl
	python3 -m pytest -q tests

# The whole converter at tt: its figures, then every output code with the raw codes
# behind it. signoff sim also judges rows, some of which hold other corners, so its
# verdict is not this target's: the target fails when the simulation or the post
# script does, which the post script's own reading of the run's files shows.
RUN_TT := build/signoff/schedinterp.sim.adc_steps/spec/adc_steps/tt/adc_steps
converter-tt: build/.python-deps all
	-signoff sim signoff/schedinterp.toml adc_steps --corner tt --samples 0
	@echo "== adc_steps at tt, schematic with the extracted amplifier =="
	SIGNOFF_DIR=$(RUN_TT) python3 bench/adc_steps_post.py
	@echo "time_ns dout d1 dp dm cal_busy cal_error"
	@grep '^code' $(RUN_TT)/ctrl_trace.txt | cut -d' ' -f2-

# The four crossings of process, supply, temperature and passives, run once outside CI
# before the corners count as closed. Two simulations at a time unless JOBS says more.
JOBS ?= 2
crossings: all
	signoff run -j $(JOBS) crossings/crossings.toml

# mismatch spread of the blocks at tt, seeded, outside CI
mismatch: all
	signoff run -j $(JOBS) mismatch/mismatch.toml

# real-number model around the controller, in Icarus
.PHONY: model
model: build/model/adc_model_tb.vvp

build/model/adc_model_tb.vvp: rtl/fine_sar.sv rtl/sar_cal.sv rtl/sar_ctrl.sv model/adc_model.sv model/adc_model_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# controller benches in Icarus: around the model, and alone for reset
CTRL_RTL := rtl/fine_sar.sv rtl/sar_cal.sv rtl/sar_ctrl.sv
.PHONY: ctrl-tb ctrl-reset
ctrl-tb: build/ctrl/ctrl_tb.vvp
	vvp -n $< +params=model/default.params

build/ctrl/ctrl_tb.vvp: bench/ctrl_tb.sv bench/ctrl_check.sv model/adc_model.sv $(CTRL_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

ctrl-reset: build/ctrl/ctrl_reset.vvp
	vvp -n $<

build/ctrl/ctrl_reset.vvp: bench/ctrl_reset.sv $(CTRL_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# longer model records outside CI: 30 mismatch seeds at each corner, SNDR over frequency
.PHONY: model-sweep
model-sweep: all
	signoff run -j $(JOBS) --record sweep/model_sweep.toml

# controller through the stock OpenROAD flow on sky130hd, as the bench ctrl_flow runs it
flow:
	SIGNOFF_DIR=build/flow flow/run.sh

# datasheet plots from the last whole signoff run: its values and the model's records at tt, seed 1
SIGNOFF_SPEC := build/signoff/schedinterp/spec
.PHONY: datasheet-plots
datasheet-plots: build/.python-deps
	python3 python/plot_datasheet.py --values $(SIGNOFF_SPEC)/values.csv \
	    --sine $(SIGNOFF_SPEC)/model/tt_sample_1/sine/codes.txt \
	    --levels $(SIGNOFF_SPEC)/model/tt_sample_1/transitions/levels.txt \
	    --label "model, tt, mismatch seed 1" --out doc
