current_design ctrl
source /opt/signoff/sdc.tcl

# clkdiv is the oscillator divided by 8 once amp_ok can rise, so 0.75 ns covers 10.7 GHz; while the
# divider free-runs before that, the registers are in reset or sample a cleared amp_ok
set period 0.75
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
set_load 0.010 [get_ports {release ready}]
set_load 0.005 [get_ports bias_en]

# port budgets from the mean clock arrival, because the comparator sits on the same clkdiv
set outside [at_mean_arrival clk]

# amp_ok from the comparator's output latch
set_input_delay {*}$outside -max 0.25 [get_ports amp_ok]
set_input_delay {*}$outside -min 0.05 [get_ports amp_ok]

# release to the gate's CMOS-to-CML pair, ready to the top level
set_output_delay {*}$outside -max 0.15 [get_ports {release ready}]
set_output_delay {*}$outside -min 0.0 [get_ports {release ready}]

# en is asynchronous to clk: it clears the registers at once and is released through the
# synchroniser, so its paths keep a bound and no hold check. bias_en is a buffer of en.
set_input_delay -clock clk 0.0 [get_ports en]
set_output_delay -clock clk 0.0 [get_ports bias_en]
set_max_delay -ignore_clock_latency -from [get_ports en] 1.0
set_max_delay -ignore_clock_latency -from [get_ports en] -to [get_ports bias_en] 0.4
set_false_path -hold -from [get_ports en]

# reset release of the state and output registers: the registers hold their reset values at the
# first edge after reset_n rises, because amp_sync is still low then (see the controller's rtl)
set_multicycle_path -setup 2 -through [get_nets clear_n]
set_multicycle_path -hold 1 -through [get_nets clear_n]
