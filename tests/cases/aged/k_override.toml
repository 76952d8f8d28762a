# Threshold shift of every PMOS of einvn_1 at tt_025C_1v80_nbti10y_sp50 when a run is given
# --k 100,1.80=60, in mV, from a calculation done apart from scaledlib. The override replaces the
# 50 mV of the 100 C, 1.80 V row of the ageing table, at which the corner is stressed.
#
#   dVt = 60 mV * (alpha * 10 years / 10 years)^(1/6)
#   X0 gate A     alpha 0.375   60 mV * 0.84919 = 50.95
#   X1 gate TE_B  alpha 0.5     60 mV * 0.89090 = 53.45
#   X3 gate TE_B  alpha 0.5     60 mV * 0.89090 = 53.45
#
#   K = 60 mV / (3.156e8 s)^(1/6) = 0.06 V / 26.093 = 2.2995e-3 V s^-1/6 (2.2995e-3 against
#   1.9162e-3 from the table)

[[corner]]
name = "tt_025C_1v80_nbti10y_sp50"
sky130_fd_sc_hd__einvn_1 = { X0 = 50.95, X1 = 53.45, X3 = 53.45 }
