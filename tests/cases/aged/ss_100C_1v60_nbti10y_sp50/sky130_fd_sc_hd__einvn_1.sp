* sky130_fd_sc_hd__einvn_1 aged by NBTI for ten years at signal probability 0.5, for ss_100C_1v60_nbti10y_sp50
* typed from the kit's subcircuit and the calculation below, apart from scaledlib's netlist writer
*
* stress at 100 C and 1.80 V, where dVt_ref, the shift after ten years of DC stress, is 50 mV
* dVt = dVt_ref * (alpha * t / t_ref)^(1/6), t = 10 years, t_ref = 10 years
*
* stress probability, every input and the bus at 1 with probability 0.5
*   X0 (gate A, channel a_204_297# to Z) is stressed when A=0 and its channel is at 1:
*     TE_B=0, A=0: X3 pulls a_204_297# to 1 and Z follows            0.5 * 0.5       = 0.25
*     TE_B=1, A=0: Z is disabled and held at 1 by the bus, which
*                  reaches a_204_297# through X0                     0.5 * 0.5 * 0.5 = 0.125
*     alpha(X0) = 0.375
*   X1 (gate TE_B, source VPWR) and X3 (gate TE_B, source VPWR) are stressed when TE_B=0:
*     alpha(X1) = alpha(X3) = 0.5
*
* shifts
*   X0: 50 mV * (0.375 * 10 / 10)^(1/6) = 50 mV * 0.8492 = 42.46 mV
*   X1, X3: 50 mV * (0.5 * 10 / 10)^(1/6) = 50 mV * 0.8909 = 44.54 mV
*
* each PMOS gate sits dVt above its net through its own source, so the PMOS is weaker
.subckt sky130_fd_sc_hd__einvn_1 A TE_B VGND VNB VPB VPWR Z
X0 a_204_297# A_aged Z VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_27_47# TE_B_aged1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 VGND a_27_47# a_286_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VPWR TE_B_aged3 a_204_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 a_27_47# TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
* X0: 42.46 mV
Vage0 A_aged A DC 42.46m
* X1: 44.54 mV
Vage1 TE_B_aged1 TE_B DC 44.54m
* X3: 44.54 mV
Vage3 TE_B_aged3 TE_B DC 44.54m
.ends
