# ------------------------------------------------------------------
# ctrl.sdc  --  controller clocks, ports and derate
# ------------------------------------------------------------------
current_design burlock_ctrl

set period 50.0

# ------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------
create_clock -name ref_clk -period $period [get_ports ref_clk]
create_clock -name fb      -period $period [get_ports fb]

# FB comes from the divider, so its phase to REF is free until lock. The
# reference-loss detector samples REF's toggle flop with it through a
# two-flop synchroniser.
set_clock_groups -asynchronous -group {ref_clk} -group {fb}

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------
# The window's verdict settles within a few ns of the REF edge, so it is
# given 20 % of the period. Outputs drive the analog enables and LOCK.
set_input_delay  [expr {0.2 * $period}] -clock ref_clk [get_ports in_window]
set_output_delay [expr {0.2 * $period}] -clock ref_clk [get_ports {en_bias en_pump en_vco en_div lock}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {enable in_window}]
set_load 0.01 [all_outputs]

# ENABLE is asynchronous and only resets. Its release is retimed by the
# reset synchroniser, so it carries no timing relation to either clock.
set_false_path -from [get_ports enable]

# ------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
