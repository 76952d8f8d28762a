# both ends of the signal probability and the dc setting, on a cell whose PMOS are gated by inputs
# and one with a PMOS gated by an inverted input
cells = [
    "sky130_fd_sc_hd__einvn_1",
    "sky130_fd_sc_hd__ebufn_1",
]

[[corner]]
name = "tt_025C_1v80_nbti10y_sp0"
process = "tt"
vdd = 1.8
temp = 25
ageing = { years = 10, signal_probability = 0.0 }

[[corner]]
name = "tt_025C_1v80_nbti10y_sp100"
process = "tt"
vdd = 1.8
temp = 25
ageing = { years = 10, signal_probability = 1.0 }

[[corner]]
name = "tt_025C_1v80_nbti10y_dc"
process = "tt"
vdd = 1.8
temp = 25
ageing = { years = 10, dc = true }
