# Layer parasitics and derate

source $::env(PLATFORM_DIR)/setRC.tcl

# Derate cells and nets by 5 % in every stage
# The stage SDCs come from write_sdc, which drops set_timing_derate, so without this
# every stage after the floorplan would repair timing underated.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
