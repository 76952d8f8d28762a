# signal probability just below 0, with the name its ageing gives
cells = [
    "sky130_fd_sc_hd__einvn_1",
]

[[corner]]
name = "tt_025C_1v80_nbti10y_sp-1"
process = "tt"
vdd = 1.8
temp = 25
ageing = { years = 10, signal_probability = -0.01 }
