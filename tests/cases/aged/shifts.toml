# Threshold shift of every PMOS of the aged corners, in mV, from a calculation done apart from
# scaledlib. Every aged corner is stressed at 100 C and 1.80 V, where dVt_ref is 50 mV.
#
#   dVt = 50 mV * (alpha * t / 10 years)^(1/6)
#
# stress probability at signal probability 0.5 (inputs and the bus of a disabled output)
#   einvn_1  X0 gate A     0.375   (TE_B=0, A=0: 0.25; TE_B=1, A=0, bus at 1: 0.125)
#            X1 gate TE_B  0.5     (source VPWR)
#            X3 gate TE_B  0.5     (source VPWR)
#   nor3_1   X2 gate A     0.5     (source VPWR)
#            X5 gate B     0.25    (A=0 and B=0)
#            X4 gate C     0.125   (A=0, B=0 and C=0)
#   dc: alpha = 1 for every PMOS
#
# factors (alpha * t / 10 years)^(1/6)
#   0.375^(1/6) = 0.84919    0.5^(1/6) = 0.89090    0.25^(1/6) = 0.79370    0.125^(1/6) = 0.70711
#   0.1125^(1/6) = 0.69480   0.15^(1/6) = 0.72892   0.075^(1/6) = 0.64940   0.0375^(1/6) = 0.57855

[[corner]]
name = "tt_025C_1v80_nbti10y_sp50"
sky130_fd_sc_hd__einvn_1 = { X0 = 42.46, X1 = 44.54, X3 = 44.54 }
sky130_fd_sc_hd__nor3_1 = { X2 = 44.54, X5 = 39.69, X4 = 35.36 }

[[corner]]
name = "tt_025C_1v80_nbti3y_sp50"
sky130_fd_sc_hd__einvn_1 = { X0 = 34.74, X1 = 36.45, X3 = 36.45 }
sky130_fd_sc_hd__nor3_1 = { X2 = 36.45, X5 = 32.47, X4 = 28.93 }

[[corner]]
name = "ss_100C_1v60_nbti10y_sp50"
sky130_fd_sc_hd__einvn_1 = { X0 = 42.46, X1 = 44.54, X3 = 44.54 }
sky130_fd_sc_hd__nor3_1 = { X2 = 44.54, X5 = 39.69, X4 = 35.36 }

[[corner]]
name = "ss_100C_1v60_nbti10y_dc"
sky130_fd_sc_hd__einvn_1 = { X0 = 50.00, X1 = 50.00, X3 = 50.00 }
sky130_fd_sc_hd__nor3_1 = { X2 = 50.00, X5 = 50.00, X4 = 50.00 }
