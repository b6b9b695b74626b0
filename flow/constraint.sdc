# cal_ctrl at 20 MHz
current_design cal_ctrl

# The period is written out, because the flow reads it from this line for synthesis.
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
# Every output drives a kit buffer (sg13g2_buf_1, or buf_2 for comp_clk) at the analog block, about
# 2.3 fF, and 10 fF leaves room for the wire to it.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n comp_out gain_low}]
set_load 0.01 [all_outputs]

# comparator decision
# comp_out follows comp_clk, which rises on the falling edge of clk, so its delay counts from that
# edge. 10 ns holds the path out to comp_clk, the comparator's 1.3 ns decision on 1 mV at ss_cold
# (comparator bench, schematic) and its output buffer. comp_out only moves after that edge, so the
# minimum is the path out alone.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports comp_out]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports comp_out]

# asynchronous inputs
# rst_n clears the two-flop reset synchroniser only, and gain_low from the radio's gain control
# enters a two-flop synchroniser of its own, so both get a loose bound and no hold check. The
# input delay only ties each port to clk, and the bound below replaces it.
set_input_delay -clock clk 0.0 [get_ports {rst_n gain_low}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {rst_n gain_low}]
set_false_path -hold -from [get_ports {rst_n gain_low}]

# outputs to the analog blocks
# A fifth of the period is left for the kit buffers at the blocks and the wire to them.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
