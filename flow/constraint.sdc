create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]

set macro_inputs [get_ports {EN TCODE[*] A[*] WE RE BWE[*] D[*]}]
set tester_inputs [get_ports {reset_n start code[*]}]
set tester_outputs [get_ports {busy done write_fail hs_fail}]

# The macro takes its inputs at CLK falling with a set-up of 1 ns and a hold of 0.6 ns (the
# datasheet's; its timing bench needs at most -0.23 ns and 0.54 ns at ss), and its Q is valid
# 5 ns after CLK falling at the slow corner.
set_output_delay -max 1.0 -clock clk -clock_fall $macro_inputs
set_output_delay -min -0.6 -clock clk -clock_fall $macro_inputs
set_input_delay -max 5.0 -clock clk -clock_fall [get_ports {Q[*]}]
set_input_delay -min 0.0 -clock clk -clock_fall [get_ports {Q[*]}]

# tester side, a fifth of the period
set_input_delay 4.0 -clock clk $tester_inputs
set_output_delay 4.0 -clock clk $tester_outputs

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
