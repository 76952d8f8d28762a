# the two inverting three-state cells at one aged corner and its base corner, for the ageing direction tests
cells = ["sky130_fd_sc_hd__einvn_1", "sky130_fd_sc_hd__einvp_2"]

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100

[[corner]]
name = "ss_100C_1v60_nbti10y_sp50"
process = "ss"
vdd = 1.6
temp = 100
ageing = { years = 10, signal_probability = 0.5 }
