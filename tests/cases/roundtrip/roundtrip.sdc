# einvn_1 and ebufn_8 enabled, the enables of einvp_2 and ebufn_1 timed
set_case_analysis 0 [get_ports te_b]

# ns and pF
set_input_transition 0.1 [get_ports {a b c d sel en en_b}]
set_load 0.01 [get_ports y]
