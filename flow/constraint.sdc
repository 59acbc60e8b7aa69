current_design biglum_cal

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# the outputs change once a frame and settle long before the core or the host reads them
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# asynchronous inputs
set asynchronous [get_ports {rst_n fclk pw}]
set_input_delay 0.0 -clock clk $asynchronous

# fclk and pw are caught by two-flop synchronisers, pw on both clk edges
set_false_path -from [get_ports fclk] -to [get_pins fclk_meta*/D]
set_false_path -from [get_ports pw] -to [get_pins {rise_meta*/D fall_meta*/D}]

# rst_n clears the reset synchroniser at once, and its release is synchronised there
set_false_path -from [get_ports rst_n] -to [get_pins {reset_meta*/RESET_B reset_n_sync*/RESET_B}]
