# lipsa_ctrl timing constraints: 27 MHz, 5% derate (the specification's flow row).
current_design lipsa_ctrl

set clk_period 37.037
create_clock -name clk -period $clk_period [get_ports clk]
# Jitter of the tuner's reference for setup; hold sees one edge, whose skew STA propagates.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The specification's 5% derate on every delay: late paths 5% slower, early ones 5% faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Pins are driven with 1 ns edges; outputs drive the mux's level shifters and ~150 um of wire.
set_input_transition 1.0 [all_inputs]
set_load 0.035 [all_outputs]

# TEST_EN and the three TEST_SEL bits are asynchronous: each enters a two-flop synchroniser.
set_false_path -from [get_ports {test_en test_sel[*]}]
# RST_N is asynchronous too. Its release may fall anywhere in a period: every flop past the
# synchronisers then has D equal to its reset value, and the synchronisers resolve their own.
set_false_path -from [get_ports rst_n]
# tm and the select lines are captured by no clock; they must settle within the period they
# start in.
set_output_delay 0 -clock clk [all_outputs]
