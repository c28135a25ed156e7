current_design chequad_ctrl

# CLOCKS
# REF_DIV and FB_DIV reach 110 MHz while the ring runs fast during the band search.
create_clock -name clk     -period 20.0 [get_ports clk]
create_clock -name ref_div -period 9.0  [get_ports ref_div]
create_clock -name fb_div  -period 9.0  [get_ports fb_div]
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# PORTS
set inputs  [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 4.0 $inputs
set_input_delay  {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# CROSSINGS
# The divided-clock counts are Gray coded and sampled by two-flop synchronisers, so only the skew
# across a count's bits matters: each bit reaches the first stage within one REF_DIV or FB_DIV
# period, and no hold check applies.
set_max_delay 9.0 -ignore_clock_latency -from [get_clocks {ref_div fb_div}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {ref_div fb_div}] -to [get_clocks clk]

# CMP_OUT and HOLD change at any time and are sampled by two-flop synchronisers, so they are held
# to a bound within one clk period and get no hold check.
set_input_delay {*}$outside 0.0 [get_ports {cmp_out hold}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {cmp_out hold}]
set_false_path -hold -from [get_ports {cmp_out hold}]

# The counters leave reset on whichever REF_DIV or FB_DIV edge follows rst_n, and only the
# difference of two counts over a window is used, so their release is not timed.
set_false_path -from [get_ports rst_n] -to [get_clocks {ref_div fb_div}]
