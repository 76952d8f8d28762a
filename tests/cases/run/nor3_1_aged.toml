cells = [
    "sky130_fd_sc_hd__nor3_1",
]

[[corner]]
name = "tt_025C_1v80_nbti10y_sp50"
process = "tt"
vdd = 1.8
temp = 25
ageing = { years = 10, signal_probability = 0.5 }
