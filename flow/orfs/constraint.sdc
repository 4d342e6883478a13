# anisig sequencer constraints

current_design sequencer

# clock
set clk_period 62.5
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# drivers and loads in the macro top
set_driving_cell -lib_cell sg13g2_or3_1 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {RST_N PDL}]
set_load 0.010 [get_ports {CLAMP READY}]

# outputs to the always-on gates
set_output_delay -max [expr {0.2 * $clk_period}] -clock CLK [get_ports {CLAMP READY}]
set_output_delay -min 0.0 -clock CLK [get_ports {CLAMP READY}]

# asynchronous resets
# RST_N and PDL fall and rise at any time, and the two-flop synchroniser takes up the release.
# The reset tree keeps a bound well inside a period and no removal check.
set_input_delay 0.0 -clock CLK [get_ports {RST_N PDL}]
set_max_delay -ignore_clock_latency -from [get_ports {RST_N PDL}] 10.0
set_false_path -hold -from [get_ports {RST_N PDL}]

# on-chip variation of 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
