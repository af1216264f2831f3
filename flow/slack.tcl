# Worst slack at one corner

# Load the routed netlist with one Liberty
read_liberty $::env(CORNER_LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design decimator

# Apply the constraints and the extracted wires
read_sdc $::env(FLOW_COPY)/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# Report both checks
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
