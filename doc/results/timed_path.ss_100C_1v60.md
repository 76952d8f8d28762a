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
| sky130_fd_sc_hd__einvn_1 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice |
| sky130_fd_sc_hd__nor3_1 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice |
| sky130_fd_sc_hd__mux2i_1 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice |
| sky130_fd_sc_hd__ebufn_8 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice |

| corner | input edge | output edge | OpenSTA (ns) | ngspice (ns) | error (%) |
|---|---|---|---|---|---|
| ss_100C_1v60 | rise | rise | 0.7357 | 0.7333 | 0.34 |
| ss_100C_1v60 | fall | fall | 0.5733 | 0.5811 | 1.35 |

Worst error 1.35% against a bound of 10% (pass).

