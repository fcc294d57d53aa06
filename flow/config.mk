# sar_ctrl through the stock flow on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CTRL_ROOT := $(abspath $(FLOW_DIR)/..)
SKY130_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CTRL_ROOT)/rtl/fine_sar.sv $(CTRL_ROOT)/rtl/sar_cal.sv $(CTRL_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_ARGS ?=

# Synthesis maps with the typical Liberty, about 2.5 times faster than the
# slow one, so ABC gets a delay target of 2.5 ns for the 6.25 ns period.
# The adders are left to Yosys's prefix carry chains rather than the ripple
# of the kit's full adders.
export ABC_CLOCK_PERIOD_IN_PS = 2500
export ADDER_MAP_FILE :=

# Registers that reset to 1 become dfrtn with inverters at D and Q. The
# set-type flops (dfstp behind a clock inverter) take 0.3 ns longer from
# clock to output at the slow corner, which the switch outputs cannot spare.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
    sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2 \
    sky130_fd_sc_hd__dfbbp_1

# ABC builds carry chains of maj3 (0.7 ns a stage at the slow corner, which
# its typical Liberty hides), so the calibration sums missed by 0.9 ns.
export DONT_USE_CELLS += sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4

# Repaired at the converter's own corners. At 1.60 V the cells are slower
# cold than hot, so the slow Liberty is the cold one (ss_cold); run.sh times
# ss_100C_1v60 and ff_100C_1v95 as well.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The delay cells are kept out of synthesis and repair. Neither netlist used
# one, but without this list the mapped netlist placed so that b_tie[0] missed
# hold at ff_n40C_1v95 by 16 ps, and with it the routed controller met hold by
# 25 ps. The resizer inserted no hold buffer in either run, so this margin
# comes from the placement, not from a repair.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1 \
    sky130_fd_sc_hd__dlymetal6s2s_1 sky130_fd_sc_hd__dlymetal6s4s_1 sky130_fd_sc_hd__dlymetal6s6s_1
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# larger sink clusters for a shorter tree
export CTS_CLUSTER_SIZE = 50
export CTS_CLUSTER_DIAMETER = 200

# The tree is repaired after the SDC is read again with the tree built
# (post_cts.tcl), so the port delays see propagated latency.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CTRL_SDC = $(FLOW_DIR)/constraint.sdc

# No repair after global routing: it avoids DRT-9419 on a far-missed clock,
# and here it gained nothing for six minutes of run time.
export SKIP_INCREMENTAL_REPAIR = 1

export OR_SEED = 7
export NUM_CORES ?= 2
