# constraint.sdc: trim_sar, the power-up trim search of cgm_buffer, on ihp-sg13g2 (units ns, pF).
# 10 MHz logic clock; the search needs no speed, the figures that matter are hold at the fast
# corner and clean edges into the level shifters.
current_design trim_sar

set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5 % on-chip variation on cells and wires, early and late.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Ports: driven as by a buf_4 of the chip's 1.2 V logic; outputs load a level-shifter input
# pair and its wiring (10 fF).  Liberty's fanout limit of 8 holds everywhere.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Budgets: 20 % of the period outside the block each way.  en passes a two-flop synchroniser
# and rst_n is released through one, cmp is read 13 clocks after the trial step: none of them is
# fast, the delays only keep the paths timed.  -min 0 makes the flow repair hold at the inputs
# against the clock tree's latency.
set inputs [list [get_ports rst_n] [get_ports en] [get_ports cmp]]
set_input_delay  -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay  -min 0.0                        -clock clk $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0                        -clock clk [all_outputs]
