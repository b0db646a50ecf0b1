export DESIGN_NAME = majra_logic
export PLATFORM = sky130hd

MAJRA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(MAJRA_ROOT)/rtl/majra_ctrl.sv $(MAJRA_ROOT)/rtl/majra_sum.sv $(MAJRA_ROOT)/rtl/majra_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MAJRA_ROOT)/flow/constraint.sdc

# floorplan
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.70

# timing corners
# slow: ss at 1.60 V, below 1.71 V less the header's drop, at -40 C, where the registers are slowest
# fast: ff at 1.95 V, above 1.89 V, at -40 C, where the registers are fastest
# majra/flow.py also times ss and ff at 100 C, the kit's hottest views, for the 105 C end.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold is repaired 0.1 ns beyond zero, as routing moves the estimates of placement
export HOLD_SLACK_MARGIN = 0.1

# decap first, then fill, in the gaps left after routing
export FILL_CELLS = sky130_fd_sc_hd__decap_12 sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__decap_6 \
	sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__decap_3 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1

export NUM_CORES = 4
export OR_SEED = 1
