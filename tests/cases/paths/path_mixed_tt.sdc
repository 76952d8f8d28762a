# every three-state stage enabled, nor3_1 side inputs and mux2i_1 A0 low
set_case_analysis 0 [get_ports te_b]
set_case_analysis 0 [get_ports side]

# mux2i_1 selects A1, the path's data input
set_case_analysis 1 [get_ports select]

# ns and pF, and the ngspice reference reads its ramp, load and tie-offs from these lines
set_input_transition 0.1 [get_ports in]

# the external load only, because OpenSTA adds the Z capacitance of ebufn_8 and the deck holds it in the cell
set_load 0.02 [get_ports out]
