# Conversion control constraints

set count_period 2.0
set line_period 4.0
set readout_slot 4.0

# Create the clocks
create_clock -name clk_cnt -period $count_period [get_ports clk_cnt]
create_clock -name clk_line -period $line_period [get_ports clk_line]

# Clock each capture register from its own comparator
# A comparator rises once per conversion, so the period only times the paths inside its own register.
for {set cell 0} {$cell < 16} {incr cell} {
    create_clock -name cmp$cell -period $count_period [get_ports "cmp\[$cell\]"]
}
set comparator_clocks [get_clocks {cmp*}]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive inputs and load outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time run from the line clock
# run comes from the run latch in strobe_control, in the reference clock's domain that clk_line gates.
# arm and trigger set and clear it at any instant, so the logic reads it through synchronisers.
set_input_delay -max [expr {0.2 * $line_period}] -clock clk_line [get_ports run]
set_input_delay -min 0.0 -clock clk_line [get_ports run]

# Time the arbiter's decision from the line clock
# late changes near the middle of a line cycle and stands at every rising edge.
set_input_delay -max [expr {0.6 * $line_period}] -clock clk_line [get_ports late]
set_input_delay -min [expr {0.4 * $line_period}] -clock clk_line [get_ports late]

# Time the sequencer outputs from the counter clock
set sequencer_outputs [get_ports {line_en conv_en ramp_rst arm_ready valid done}]
set_output_delay -max [expr {0.2 * $count_period}] -clock clk_cnt $sequencer_outputs
set_output_delay -min 0.0 -clock clk_cnt $sequencer_outputs

# Time the search outputs from the line clock
set search_outputs [get_ports {locked trim[*]}]
set_output_delay -max [expr {0.2 * $line_period}] -clock clk_line $search_outputs
set_output_delay -min 0.0 -clock clk_line $search_outputs

# Bound the asynchronous pins to one count
# rst_n and dll_rst assert the reset synchronisers of both clocks, and arm enters a two-flop
# synchroniser. These pins have no clock, so only the delay through their nets is bounded, and no
# removal or hold check is made against a clock. arm reaches a data pin, which OpenSTA counts as
# unconstrained without an input delay, so it gets one of zero on the counter clock.
set_input_delay 0.0 -clock clk_cnt [get_ports arm]
set_max_delay $count_period -from [get_ports {rst_n dll_rst arm}]
set_false_path -hold -from [get_ports {rst_n dll_rst arm}]

# Bound the readout to one reference cycle per address
# The codes are steady after done and the captured tap word after the stop, so these paths are
# combinational bounds rather than clocked paths. An address is held for 4 ns.
set_max_delay $readout_slot -from [get_ports {rd_addr[*]}] -to [get_ports {rd_code[*]}]
set_max_delay $readout_slot -from $comparator_clocks -to [get_ports {rd_code[*]}]
set_max_delay $readout_slot -from [get_ports {captured[*]}] -to [get_ports {trig_cell[*]}]

# Bound the Gray bus into the capture registers to one count
# The count moves one bit per cycle, so a register that sees the whole bus change within one count period
# latches the old or the new count. The same bound covers clear, which falls with ramp_rst at least one
# count before any comparator can rise. Hold against the unrelated comparator edge has no meaning.
set_max_delay $count_period -ignore_clock_latency -from [get_clocks clk_cnt] -to $comparator_clocks
set_false_path -hold -from [get_clocks clk_cnt] -to $comparator_clocks

# Bound the capture flags into their synchroniser to one count
set_max_delay $count_period -ignore_clock_latency -from $comparator_clocks -to [get_clocks clk_cnt]
set_false_path -hold -from $comparator_clocks -to [get_clocks clk_cnt]

# Bound the crossings between the counter and line clocks to one count
# locked and arm_ready pass two-flop synchronisers. valid reads turns_full and record_relocked while
# the line's clock is gated, and ramp_rst moves the reset of line_cycles only while it is gated, so no
# edge of the other clock is met.
set_max_delay $count_period -ignore_clock_latency -from [get_clocks clk_line] -to [get_clocks clk_cnt]
set_max_delay $count_period -ignore_clock_latency -from [get_clocks clk_cnt] -to [get_clocks clk_line]
set_false_path -hold -from [get_clocks clk_line] -to [get_clocks clk_cnt]
set_false_path -hold -from [get_clocks clk_cnt] -to [get_clocks clk_line]
