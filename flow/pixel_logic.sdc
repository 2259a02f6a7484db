# pixel_logic constraints, CLK at 50 MHz

set period 20.0

# clocks
create_clock -name clk -period $period [get_ports clk]

# Hit pulse from the AND gate's output, so that the clock tree leaves the delay chain alone (1.5 ns wide at ff).
create_clock -name hit -period $period -waveform {0 1.5} [get_pins hit_edge/X]

# HIT comes at random against CLK, and a counter turns between the two only while both of its clock gates are closed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks hit]

set_clock_uncertainty 0.1 [all_clocks]

# ports
set_input_transition 0.2 [all_inputs]
set_load 0.02 [get_ports sout]

# SEL and CFG change only while CLK is low, at least 6 ns before it rises.
set mode_inputs [get_ports -quiet {sel cfg}]
set_input_delay -clock clk -clock_fall -max [expr {$period / 2 - 6.0}] $mode_inputs
set_input_delay -clock clk -clock_fall -min 0.0 $mode_inputs

# SOUT feeds the next pixel's SIN. It changes after the rising edge, or after SEL when the counters
# swap, and must settle 16 ns into the cycle, which leaves 2 ns after SEL's latest change.
set_input_delay -clock clk -max 16.0 [get_ports sin]
set_input_delay -clock clk -min 0.3 [get_ports sin]
set_output_delay -clock clk -max [expr {$period - 16.0}] [get_ports sout]
set_output_delay -clock clk -min -0.3 [get_ports sout]

# RST_N comes from the tester after a rising edge.
set_input_delay -clock clk -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.3 [get_ports rst_n]

# TEST and the outputs into the analog front end carry no port delay, because they hold still while the channel counts.

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
