# make libs on one three-state cell, fresh and aged, into a staging folder of its own
cells = [
    "sky130_fd_sc_hd__einvn_1",
]

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "tt_025C_1v80_nbti10y_sp50"
process = "tt"
vdd = 1.8
temp = 25
ageing = { years = 10, signal_probability = 0.5 }
