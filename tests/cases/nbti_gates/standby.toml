# Threshold shift of every PMOS of the study's gates stressed for ten years at signal probability
# 0.5, 100 C and the standby supply of 1.60 V (dVt_ref 31.2 mV), in mV. The stress probabilities
# are those of shifts.toml.
#   31.2 mV * 0.5^(1/6) = 27.80, 31.2 mV * 0.25^(1/6) = 24.76, 31.2 mV * 0.125^(1/6) = 22.06

[[corner]]
name = "ss_100C_1v60_nbti10y_sp50"
sky130_fd_sc_hd__inv_1 = { X1 = 27.80 }
sky130_fd_sc_hd__nand2_1 = { X0 = 27.80, X1 = 27.80 }
sky130_fd_sc_hd__nand3_1 = { X0 = 27.80, X4 = 27.80, X5 = 27.80 }
sky130_fd_sc_hd__nor2_1 = { X0 = 27.80, X3 = 24.76 }
sky130_fd_sc_hd__nor3_1 = { X2 = 27.80, X5 = 24.76, X4 = 22.06 }
