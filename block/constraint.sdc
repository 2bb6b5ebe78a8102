current_design whetsync_block

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set inputs [list [get_ports rst_n] [get_ports {in[*]}]]
set_input_delay  [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {count[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 [get_ports {count[*]}]

# The sixteen data inputs come from outside the clock domain, with no timing relation to clk. Each
# meets clk only at the first stage of its synchroniser, where a late edge is a metastable capture
# that the synchroniser resolves (its MTBF is on its datasheet), not a setup or hold miss. So the
# path from each input through its whs_schmittbuf_1 to the synchroniser's D is a false path.
set_false_path -from [get_ports {in[*]}] -to [get_pins {sync_*/D}]

# Until whs_rstsync2_1 is built, rst_n clears sync_12 to sync_15 directly, and its release has no
# timing relation to clk either. Released near an edge, the second stage can not go wrong, because
# its D is the cleared q1, and the first stage at worst captures a high D late or unresolved, which
# the second stage resolves as it does for a late D. So the path from rst_n to each RESET_B is a
# false path as well, while the counter's flops still time rst_n's recovery and removal.
set_false_path -from [get_ports rst_n] -to [get_pins {sync_*/RESET_B}]
