# a shift typed with its unit, which the reader must refuse
[[corner]]
name = "tt_025C_1v80_nbti10y_sp50"
sky130_fd_sc_hd__einvn_1 = { X0 = "42.46 mV", X1 = 44.54, X3 = 44.54 }
