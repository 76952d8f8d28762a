# every einvn_1 enabled, nor3_1 side inputs low
set_case_analysis 0 [get_ports te_b]
set_case_analysis 0 [get_ports side]

# ns and pF, and the ngspice reference reads its ramp, load and tie-offs from these lines
set_input_transition 0.1 [get_ports in]
set_load 0.01 [get_ports out]
