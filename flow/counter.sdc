current_design counter

# CLOCKS
# The fastest stair of the sweep over the corners was 43.618 GHz in the CI run of
# 558f676 (ff_cold, band code 0 at VTUNE 1.2 V), 341 MHz once divided by 128.
# 2.8 ns (357 MHz) leaves 5 % on top of that.
# Synthesis maps at clk_period. The flow reads it from the first line that sets it
# or names the create_clock option, comments included, so it stays on top.
set clk_period 2.8
create_clock -name clk_div -period $clk_period [get_ports clk_div]
create_clock -name ref_clk -period 25.0 [get_ports ref_clk]

# START clocks the Gray count of its own edges. Only that count's step lies in
# this domain, and it is timed at the clk_div period, far faster than any START.
create_clock -name start -period $clk_period [get_ports start]

set_clock_uncertainty 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# The domains meet only where the counter synchronises them, so no path between
# them is timed:
# - REF samples the Gray-coded request, where one bit moves at a time.
# - two clk_div flops sample the REF gate.
# - the results are cleared asynchronously when a request is pending and leave
#   reset with D equal to Q, a REF period before any clk_div edge loads them.
set_clock_groups -asynchronous -group clk_div -group ref_clk -group start

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# PERIODS and EN are timed from REF, and PERIODS must hold through a count.
# EN also releases the clk_div and START flops, untimed under the cut above.
# The clk_div flops hold D equal to Q in reset, and START must be low and still
# while EN rises.
set_input_delay 5.0 -clock ref_clk [get_ports {periods en}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# OUTPUTS
# COUNT, FLAG and DONE load on one clk_div edge and then hold until the next
# START, and are read after DONE. The budget keeps all three within one
# clk_div period of that edge. Their clearing by START or REF is cut above.
set_output_delay [expr {0.2 * $clk_period}] -clock clk_div [get_ports {count[*] flag done}]
set_load 0.02 [all_outputs]
