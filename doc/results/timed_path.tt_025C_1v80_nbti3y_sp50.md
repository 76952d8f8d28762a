| stage | cell | input | output | tied |
|---|---|---|---|---|
| first | sky130_fd_sc_hd__einvn_1 | A (in) | Z (n1) | TE_B (te_b) at 0 |
| middle | sky130_fd_sc_hd__nor3_1 | A (n1) | Y (n2) | B (side) at 0, C (side) at 0 |
| last | sky130_fd_sc_hd__einvn_1 | A (n2) | Z (n3) | TE_B (te_b) at 0 |
| mux | sky130_fd_sc_hd__mux2i_1 | A1 (n3) | Y (n4) | A0 (side) at 0, S (select) at 1 |
| buffer | sky130_fd_sc_hd__ebufn_8 | A (n4) | Z (out) | TE_B (te_b) at 0 |

Input transition 0.1 ns on in, external load 0.02 pF on out.

| cell | subcircuit simulated |
|---|---|
| sky130_fd_sc_hd__einvn_1 | tests/cases/aged/tt_025C_1v80_nbti3y_sp50/sky130_fd_sc_hd__einvn_1.sp |
| sky130_fd_sc_hd__nor3_1 | build/netlist/tt_025C_1v80_nbti3y_sp50/sky130_fd_sc_hd__nor3_1.sp |
| sky130_fd_sc_hd__mux2i_1 | build/netlist/tt_025C_1v80_nbti3y_sp50/sky130_fd_sc_hd__mux2i_1.sp |
| sky130_fd_sc_hd__ebufn_8 | build/netlist/tt_025C_1v80_nbti3y_sp50/sky130_fd_sc_hd__ebufn_8.sp |

| corner | input edge | output edge | OpenSTA (ns) | ngspice (ns) | error (%) |
|---|---|---|---|---|---|
| tt_025C_1v80_nbti3y_sp50 | rise | rise | 0.5003 | 0.4942 | 1.24 |
| tt_025C_1v80_nbti3y_sp50 | fall | fall | 0.4027 | 0.4026 | 0.04 |

Worst error 1.24% against a bound of 10% (pass).

