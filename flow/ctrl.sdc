current_design ctrl
source /opt/signoff/sdc.tcl

# clkdiv is the oscillator divided by 8 once amp_ok can rise, so 0.74 ns covers 10.8 GHz (code 0).
# While the divider free-runs faster than that, en is static and amp_ok is cleared.
set period 0.74
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.03 [get_clocks clk]
set_clock_uncertainty -hold 0.02 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [get_ports release]
set_load 0.005 [get_ports bias_en]

# port budgets from the mean clock arrival, because the comparator sits on the same clkdiv
set outside [at_mean_arrival clk]

# amp_ok from the comparator's output latch
set_input_delay {*}$outside -max 0.25 [get_ports amp_ok]
set_input_delay {*}$outside -min 0.05 [get_ports amp_ok]

# release to the gate's /8 retiming flop, which samples it a full clkdiv period later
set_output_delay {*}$outside -max 0.15 [get_ports release]
set_output_delay {*}$outside -min 0.0 [get_ports release]

# en and pon are asynchronous to clk: en only feeds bias_en and the synchroniser, and pon is the
# registers' reset, released through its own synchroniser. Their paths keep a bound and no hold check.
set_input_delay -clock clk 0.0 [get_ports {en pon}]
set_output_delay -clock clk 0.0 [get_ports bias_en]
set_max_delay -ignore_clock_latency -from [get_ports {en pon}] 1.0
set_max_delay -ignore_clock_latency -from [get_ports en] -to [get_ports bias_en] 0.4
set_false_path -hold -from [get_ports {en pon}]
