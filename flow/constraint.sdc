# Sequencer constraints: refclk at 100 MHz, pd asynchronous
current_design sequencer

set clk_period 10.0
create_clock -name refclk -period $clk_period [get_ports refclk]
set_clock_uncertainty -setup 0.2 [get_clocks refclk]
set_clock_uncertainty -hold 0.05 [get_clocks refclk]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {refclk pd}]
set_load 0.01 [get_ports {pre ready}]
set_max_fanout 8 [current_design]

# pd resets every register and holds the clock high at the OR gate. It is asynchronous, so in place of a
# clocked check it must reach every register within one REF cycle, and it gets no hold check.
set_input_delay 0 -clock refclk [get_ports pd]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# PRE and READY go to the analog core, which has no clock of its own
set_output_delay -max 2.0 -clock refclk [get_ports {pre ready}]
set_output_delay -min 0.0 -clock refclk [get_ports {pre ready}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
