# lna_ctrl constraints
current_design lna_ctrl

# 100 MHz reference clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# inputs
# en and gain_low are asynchronous and pass two flops, and rst_n is released
# through its own pair, so 2 ns only stands for the wire from the receiver.
set inputs [list [get_ports rst_n] [get_ports en] [get_ports gain_low]]
set_input_delay 2.0 -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

# outputs
# pd and gl drive the LNA's switch and bias gates across the analog block,
# hence the 50 fF load, and ready goes back to the receiver's logic.
set outputs [all_outputs]
set_output_delay 2.0 -clock clk $outputs
set_load 0.05 $outputs
