# ------------------------------------------------------------------
# constraint.sdc  timing of the wake-up sequencer
# ------------------------------------------------------------------

current_design urbeam_seq

set period 20.0

create_clock -name bench_clk -period $period [get_ports clk]

# Jitter of the bench clock shortens a cycle, but a hold check launches
# and captures on one edge, so hold keeps only a small skew allowance.
# The skew of the gated clock net itself is timed from its wires.
set_clock_uncertainty -setup 0.2  [get_clocks bench_clk]
set_clock_uncertainty -hold  0.05 [get_clocks bench_clk]

# en and rst_n are asynchronous: en is synchronised inside, and both
# reach the flops only through their asynchronous resets.
set_false_path -from [get_ports {en rst_n}]

set_output_delay [expr {0.2 * $period}] -clock bench_clk [all_outputs]
# each output drives the gates of several blocks and their wire
set_load 0.03 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
