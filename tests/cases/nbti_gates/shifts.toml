# Threshold shift of every PMOS of the gates of the NBTI gate study, in mV, calculated apart from
# scaledlib from the kit netlists.
#
#   dVt = dVt_ref * (alpha * t / 10 years)^(1/6)
#
# stress probability at signal probability 0.5
#   inv_1    X1 gate A     0.5     (A=0, source VPWR)
#   nand2_1  X0 gate A     0.5     (A=0, source VPWR)
#            X1 gate B     0.5     (B=0, source VPWR)
#   nand3_1  X0 gate A     0.5     (A=0, source VPWR)
#            X4 gate C     0.5     (C=0, source VPWR)
#            X5 gate B     0.5     (B=0, source VPWR)
#   nor2_1   X0 gate A     0.5     (A=0, source VPWR)
#            X3 gate B     0.25    (A=0 and B=0; with A=1 both its nodes sit at 0)
#   nor3_1   X2 gate A     0.5     (source VPWR)
#            X5 gate B     0.25    (A=0 and B=0)
#            X4 gate C     0.125   (A=0, B=0 and C=0)
#   dc: alpha = 1 for every PMOS
#
# stress at 100 C and 1.80 V, dVt_ref 50 mV
#   three years: 0.15^(1/6) = 0.72892, 0.075^(1/6) = 0.64940, 0.0375^(1/6) = 0.57855
#   ten years:   0.5^(1/6) = 0.89090, 0.25^(1/6) = 0.79370, 0.125^(1/6) = 0.70711
# The standby variant, stressed at 100 C and 1.60 V (dVt_ref 31.2 mV), shares its corner name
# with the ten-year corner at 1.80 V, so its shifts are in standby.toml.

[[corner]]
name = "tt_025C_1v80_nbti3y_sp50"
sky130_fd_sc_hd__inv_1 = { X1 = 36.45 }
sky130_fd_sc_hd__nand2_1 = { X0 = 36.45, X1 = 36.45 }
sky130_fd_sc_hd__nand3_1 = { X0 = 36.45, X4 = 36.45, X5 = 36.45 }
sky130_fd_sc_hd__nor2_1 = { X0 = 36.45, X3 = 32.47 }
sky130_fd_sc_hd__nor3_1 = { X2 = 36.45, X5 = 32.47, X4 = 28.93 }

[[corner]]
name = "ss_100C_1v60_nbti10y_dc"
sky130_fd_sc_hd__inv_1 = { X1 = 50.00 }
sky130_fd_sc_hd__nand2_1 = { X0 = 50.00, X1 = 50.00 }
sky130_fd_sc_hd__nand3_1 = { X0 = 50.00, X4 = 50.00, X5 = 50.00 }
sky130_fd_sc_hd__nor2_1 = { X0 = 50.00, X3 = 50.00 }
sky130_fd_sc_hd__nor3_1 = { X2 = 50.00, X5 = 50.00, X4 = 50.00 }

[[corner]]
name = "ss_100C_1v60_nbti10y_sp50"
sky130_fd_sc_hd__inv_1 = { X1 = 44.54 }
sky130_fd_sc_hd__nand2_1 = { X0 = 44.54, X1 = 44.54 }
sky130_fd_sc_hd__nand3_1 = { X0 = 44.54, X4 = 44.54, X5 = 44.54 }
sky130_fd_sc_hd__nor2_1 = { X0 = 44.54, X3 = 39.69 }
sky130_fd_sc_hd__nor3_1 = { X2 = 44.54, X5 = 39.69, X4 = 35.36 }
