cells = [
    "sky130_fd_sc_hd__nor3_1",
]

# one aged corner twice, the second stressed at another supply
[[corner]]
name = "tt_025C_1v80_nbti10y_sp50"
process = "tt"
vdd = 1.8
temp = 25
ageing = { years = 10, signal_probability = 0.5 }

[[corner]]
name = "tt_025C_1v80_nbti10y_sp50"
process = "tt"
vdd = 1.8
temp = 25
ageing = { years = 10, signal_probability = 0.5, stress_vdd = 1.95 }
