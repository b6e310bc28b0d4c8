# Decimator flow configuration

export DESIGN_NAME = sinc3_decimate64
export DESIGN_NICKNAME = decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sinc3_decimate64.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Corners for repair and timing
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Keep the flow's parallel-prefix adders, because ABC turns them back into ripple chains of full adders.
export SYNTH_ARGS = -noabc

export OR_SEED = 5
