current_design sar_logic

source /opt/signoff/sdc.tcl

set period 62.5
set half [expr {$period / 2}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# latch_clk (compare & ~clk) is a clock forwarded to the latch, not a data output. it rises at the falling
# edge of clk, and -combinational keeps its latency off the path through the register compare
create_generated_clock -name latch_clk -source [get_ports clk] -combinational -invert [get_ports latch_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

set soc_inputs [get_ports {start rst_n pd}]
set comparator [get_ports {cmp_p cmp_n}]
set outputs [get_ports {sample sample_b rejoin compare dac_p[*] dac_n[*] data[*] done}]

# soc side, 0.1 ns of hold at the receiving registers
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $soc_inputs
set_input_delay {*}$outside -min 0.0 $soc_inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min -0.1 $outputs

# the latch decides while latch_clk is high and may take most of that half cycle. the strongarm resets
# when latch_clk falls, but the sr latch behind it holds cmp_p and cmp_n until the next decision.
# their hold is still counted from the falling edge, which is conservative
set_input_delay -clock latch_clk -max [expr {0.8 * $half}] $comparator
set_input_delay -clock latch_clk -clock_fall -min 0.15 -add_delay $comparator
