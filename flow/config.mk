# Decimator on sky130hd

export DESIGN_NAME = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_COPY)/decimator.sv
export SDC_FILE = $(FLOW_COPY)/constraint.sdc

# Keep abc out, which turns the adders into slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair both corners with the Liberty that the script times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SLOW_LIBERTY)
export FAST_LIB_FILES = $(FAST_LIBERTY)
export HOLD_SLACK_MARGIN = 0.2
