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
#   einvp_2  (a_27_47# = !TE by X7 and X8; X2 and X6 join a_215_309# to Z)
#            X0 gate a_27_47#  0.5    (TE=1, source VPWR)
#            X5 gate a_27_47#  0.5    (TE=1, source VPWR)
#            X7 gate TE        0.5    (TE=0, source VPWR)
#            X2 gate A         0.375  (TE=1, A=0: 0.25; TE=0, A=0, a_215_309# joined to the bus at 1: 0.125)
#            X6 gate A         0.375  (as X2)
#   ebufn_1  (a_27_47# = !A by X5 and X7; X3 joins VPWR to a_383_297#, X4 joins it to Z)
#            X3 gate TE_B      0.5    (TE_B=0, source VPWR)
#            X5 gate A         0.5    (A=0, source VPWR)
#            X6 gate TE_B      0.5    (TE_B=0, source VPWR)
#            X4 gate a_27_47#  0.375  (A=1 and TE_B=0: 0.25; A=1, TE_B=1, a_383_297# joined to the bus at 1: 0.125)
#   ebufn_8  (a_116_47# = !A by X17, X20, X14 and X19; eight PMOS gated by TE_B join VPWR to a_407_309#,
#             eight gated by a_116_47# join a_407_309# to Z)
#            X1 X4 X5 X12 X15 X18 X31 X34 gate TE_B  0.5    (TE_B=0, source VPWR)
#            X27 gate TE_B     0.5    (TE_B=0, source VPWR, drain a_301_47#)
#            X17 X20 gate A    0.5    (A=0, source VPWR)
#            X0 X6 X7 X22 X25 X32 X35 X37 gate a_116_47#  0.375  (A=1 and TE_B=0: 0.25; A=1, TE_B=1,
#                              a_407_309# joined to the bus at 1: 0.125)
#   mux2i_1  (Y = !(S ? A1 : A0), a_283_205# = !S by X0 and X6)
#            X0 gate S         0.5    (S=0, source VPWR)
#            X1 gate S         0.5    (S=0, source VPWR)
#            X4 gate a_283_205# 0.5   (S=1, source VPWR)
#            X2 gate A0        0.375  (S=0, A0=0: 0.25; S=1, A0=0, a_27_297# joined to Y = !A1 at 1 when A1=0: 0.125)
#            X7 gate A1        0.375  (S=1, A1=0: 0.25; S=0, A1=0, a_204_297# joined to Y = !A0 at 1 when A0=0: 0.125)
#   inv_1    X1 gate A     0.5     (A=0, source VPWR)
#   nand2_1  X0 gate A     0.5     (A=0, source VPWR)
#            X1 gate B     0.5     (B=0, source VPWR)
#   nand3_1  X0 gate A     0.5     (A=0, source VPWR)
#            X4 gate C     0.5     (C=0, source VPWR)
#            X5 gate B     0.5     (B=0, source VPWR)
#   nor2_1   X0 gate A     0.5     (A=0, source VPWR)
#            X3 gate B     0.25    (A=0 and B=0; with A=1 both its nodes sit at 0)
#   dc: alpha = 1 for every PMOS
#
# inv_1, nand2_1, nand3_1 and nor2_1 are the gates of `scaledlib study nbti-gates`, which also
# ages nor3_1. Its corners are tt_025C_1v80_nbti3y_sp50, ss_100C_1v60_nbti10y_dc and
# ss_100C_1v60_nbti10y_sp50 below, and the variant ss_100C_1v60_nbti10y_sp50_standby, stressed at
# 100 C and the standby supply of 1.60 V (dVt_ref 31.2 mV), which shares its corner name with the
# corner stressed at 1.80 V and is therefore given as a [[variant]] by its own name.
#
# factors (alpha * t / 10 years)^(1/6)
#   0.375^(1/6) = 0.84919    0.5^(1/6) = 0.89090    0.25^(1/6) = 0.79370    0.125^(1/6) = 0.70711
#   0.1125^(1/6) = 0.69480   0.15^(1/6) = 0.72892   0.075^(1/6) = 0.64940   0.0375^(1/6) = 0.57855
#   standby: 31.2 mV * 0.5^(1/6) = 27.80, 31.2 mV * 0.25^(1/6) = 24.76, 31.2 mV * 0.125^(1/6) = 22.06

[[corner]]
name = "tt_025C_1v80_nbti10y_sp50"
sky130_fd_sc_hd__einvn_1 = { X0 = 42.46, X1 = 44.54, X3 = 44.54 }
sky130_fd_sc_hd__nor3_1 = { X2 = 44.54, X5 = 39.69, X4 = 35.36 }
sky130_fd_sc_hd__einvp_2 = { X0 = 44.54, X2 = 42.46, X5 = 44.54, X6 = 42.46, X7 = 44.54 }
sky130_fd_sc_hd__ebufn_1 = { X3 = 44.54, X4 = 42.46, X5 = 44.54, X6 = 44.54 }
sky130_fd_sc_hd__ebufn_8 = { X1 = 44.54, X4 = 44.54, X5 = 44.54, X12 = 44.54, X15 = 44.54, X18 = 44.54, X27 = 44.54, X31 = 44.54, X34 = 44.54, X17 = 44.54, X20 = 44.54, X0 = 42.46, X6 = 42.46, X7 = 42.46, X22 = 42.46, X25 = 42.46, X32 = 42.46, X35 = 42.46, X37 = 42.46 }
sky130_fd_sc_hd__mux2i_1 = { X0 = 44.54, X1 = 44.54, X2 = 42.46, X4 = 44.54, X7 = 42.46 }

[[corner]]
name = "tt_025C_1v80_nbti3y_sp50"
sky130_fd_sc_hd__einvn_1 = { X0 = 34.74, X1 = 36.45, X3 = 36.45 }
sky130_fd_sc_hd__nor3_1 = { X2 = 36.45, X5 = 32.47, X4 = 28.93 }
sky130_fd_sc_hd__einvp_2 = { X0 = 36.45, X2 = 34.74, X5 = 36.45, X6 = 34.74, X7 = 36.45 }
sky130_fd_sc_hd__ebufn_1 = { X3 = 36.45, X4 = 34.74, X5 = 36.45, X6 = 36.45 }
sky130_fd_sc_hd__ebufn_8 = { X1 = 36.45, X4 = 36.45, X5 = 36.45, X12 = 36.45, X15 = 36.45, X18 = 36.45, X27 = 36.45, X31 = 36.45, X34 = 36.45, X17 = 36.45, X20 = 36.45, X0 = 34.74, X6 = 34.74, X7 = 34.74, X22 = 34.74, X25 = 34.74, X32 = 34.74, X35 = 34.74, X37 = 34.74 }
sky130_fd_sc_hd__mux2i_1 = { X0 = 36.45, X1 = 36.45, X2 = 34.74, X4 = 36.45, X7 = 34.74 }
sky130_fd_sc_hd__inv_1 = { X1 = 36.45 }
sky130_fd_sc_hd__nand2_1 = { X0 = 36.45, X1 = 36.45 }
sky130_fd_sc_hd__nand3_1 = { X0 = 36.45, X4 = 36.45, X5 = 36.45 }
sky130_fd_sc_hd__nor2_1 = { X0 = 36.45, X3 = 32.47 }

[[corner]]
name = "ss_100C_1v60_nbti10y_sp50"
sky130_fd_sc_hd__einvn_1 = { X0 = 42.46, X1 = 44.54, X3 = 44.54 }
sky130_fd_sc_hd__nor3_1 = { X2 = 44.54, X5 = 39.69, X4 = 35.36 }
sky130_fd_sc_hd__einvp_2 = { X0 = 44.54, X2 = 42.46, X5 = 44.54, X6 = 42.46, X7 = 44.54 }
sky130_fd_sc_hd__ebufn_1 = { X3 = 44.54, X4 = 42.46, X5 = 44.54, X6 = 44.54 }
sky130_fd_sc_hd__ebufn_8 = { X1 = 44.54, X4 = 44.54, X5 = 44.54, X12 = 44.54, X15 = 44.54, X18 = 44.54, X27 = 44.54, X31 = 44.54, X34 = 44.54, X17 = 44.54, X20 = 44.54, X0 = 42.46, X6 = 42.46, X7 = 42.46, X22 = 42.46, X25 = 42.46, X32 = 42.46, X35 = 42.46, X37 = 42.46 }
sky130_fd_sc_hd__mux2i_1 = { X0 = 44.54, X1 = 44.54, X2 = 42.46, X4 = 44.54, X7 = 42.46 }
sky130_fd_sc_hd__inv_1 = { X1 = 44.54 }
sky130_fd_sc_hd__nand2_1 = { X0 = 44.54, X1 = 44.54 }
sky130_fd_sc_hd__nand3_1 = { X0 = 44.54, X4 = 44.54, X5 = 44.54 }
sky130_fd_sc_hd__nor2_1 = { X0 = 44.54, X3 = 39.69 }

[[corner]]
name = "ss_100C_1v60_nbti10y_dc"
sky130_fd_sc_hd__einvn_1 = { X0 = 50.00, X1 = 50.00, X3 = 50.00 }
sky130_fd_sc_hd__nor3_1 = { X2 = 50.00, X5 = 50.00, X4 = 50.00 }
sky130_fd_sc_hd__einvp_2 = { X0 = 50.00, X2 = 50.00, X5 = 50.00, X6 = 50.00, X7 = 50.00 }
sky130_fd_sc_hd__ebufn_1 = { X3 = 50.00, X4 = 50.00, X5 = 50.00, X6 = 50.00 }
sky130_fd_sc_hd__ebufn_8 = { X1 = 50.00, X4 = 50.00, X5 = 50.00, X12 = 50.00, X15 = 50.00, X18 = 50.00, X27 = 50.00, X31 = 50.00, X34 = 50.00, X17 = 50.00, X20 = 50.00, X0 = 50.00, X6 = 50.00, X7 = 50.00, X22 = 50.00, X25 = 50.00, X32 = 50.00, X35 = 50.00, X37 = 50.00 }
sky130_fd_sc_hd__mux2i_1 = { X0 = 50.00, X1 = 50.00, X2 = 50.00, X4 = 50.00, X7 = 50.00 }
sky130_fd_sc_hd__inv_1 = { X1 = 50.00 }
sky130_fd_sc_hd__nand2_1 = { X0 = 50.00, X1 = 50.00 }
sky130_fd_sc_hd__nand3_1 = { X0 = 50.00, X4 = 50.00, X5 = 50.00 }
sky130_fd_sc_hd__nor2_1 = { X0 = 50.00, X3 = 50.00 }

[[variant]]
name = "ss_100C_1v60_nbti10y_sp50_standby"
sky130_fd_sc_hd__inv_1 = { X1 = 27.80 }
sky130_fd_sc_hd__nand2_1 = { X0 = 27.80, X1 = 27.80 }
sky130_fd_sc_hd__nand3_1 = { X0 = 27.80, X4 = 27.80, X5 = 27.80 }
sky130_fd_sc_hd__nor2_1 = { X0 = 27.80, X3 = 24.76 }
sky130_fd_sc_hd__nor3_1 = { X2 = 27.80, X5 = 24.76, X4 = 22.06 }
