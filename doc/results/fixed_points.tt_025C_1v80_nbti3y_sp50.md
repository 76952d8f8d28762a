| cell | arc | slew (ns) | load (pF) | ngspice (ns) | table (ns) | error (%) | result |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.0144 | 0.00228 | 0.03697 | 0.03718 | +0.58 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.0144 | 0.04778 | 0.77527 | 0.77521 | -0.01 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.9338 | 0.00228 | 0.24037 | 0.23877 | -0.67 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.9338 | 0.04778 | 1.17330 | 1.17365 | +0.03 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.0144 | 0.00228 | 0.03285 | 0.03283 | -0.07 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.0144 | 0.04778 | 1.02836 | 1.02836 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.9338 | 0.00228 | 0.12980 | 0.12855 | -0.96 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.9338 | 0.04778 | 1.03204 | 1.04533 | +1.29 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.0144 | 0.00220 | 0.01742 | 0.01746 | +0.22 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.0144 | 0.04770 | 0.26255 | 0.26252 | -0.01 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.9338 | 0.00220 | -0.00036 | -0.00074 | -104.14 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.9338 | 0.04770 | 0.56776 | 0.56388 | -0.68 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.0144 | 0.00220 | 0.00997 | 0.01023 | +2.61 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.0144 | 0.04770 | 0.33574 | 0.33574 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.9338 | 0.00220 | 0.09854 | 0.09761 | -0.94 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.9338 | 0.04770 | 0.45834 | 0.45798 | -0.08 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.00228 | 0.04339 | 0.04336 | -0.06 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.04778 | 0.77294 | 0.77293 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.00228 | 0.25574 | 0.25315 | -1.01 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.04778 | 1.15065 | 1.15005 | -0.05 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.00228 | 0.03312 | 0.03314 | +0.05 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.04778 | 1.02836 | 1.02836 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.00228 | 0.12547 | 0.12416 | -1.04 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.04778 | 1.03244 | 1.04537 | +1.25 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.00220 | 0.04537 | 0.04543 | +0.14 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.04770 | 0.29086 | 0.29097 | +0.04 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.00220 | 0.26044 | 0.25670 | -1.44 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.04770 | 0.52355 | 0.51973 | -0.73 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.00220 | 0.01268 | 0.01269 | +0.09 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.04770 | 0.33575 | 0.33575 | +0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.00220 | 0.02687 | 0.02638 | -1.82 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.04770 | 0.33667 | 0.33694 | +0.08 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.00207 | 0.04299 | 0.04274 | -0.59 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.07574 | 0.04299 | 0.04274 | -0.59 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.00207 | 0.03371 | 0.03292 | -2.32 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.07574 | 0.03371 | 0.03292 | -2.32 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.00199 | 0.10989 | 0.11036 | +0.43 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.07565 | 0.10989 | 0.11036 | +0.43 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.00199 | -0.10700 | -0.10770 | -0.66 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.07565 | -0.10700 | -0.10770 | -0.66 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.0144 | 0.00069 | 0.09936 | 0.09962 | +0.27 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.0144 | 0.03343 | 0.90602 | 0.90592 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.9338 | 0.00069 | 0.34582 | 0.33927 | -1.89 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.9338 | 0.03343 | 1.22587 | 1.22532 | -0.05 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.0144 | 0.00069 | 0.07172 | 0.07171 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.0144 | 0.03343 | 1.14370 | 1.14369 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.9338 | 0.00069 | 0.13817 | 0.13834 | +0.12 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.9338 | 0.03343 | 1.14624 | 1.15492 | +0.76 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.0144 | 0.00069 | 0.01693 | 0.01696 | +0.22 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.0144 | 0.03343 | 0.12832 | 0.12818 | -0.10 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.9338 | 0.00069 | 0.06631 | 0.06585 | -0.70 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.9338 | 0.03343 | 0.39106 | 0.38293 | -2.08 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.0144 | 0.00069 | 0.01195 | 0.01229 | +2.85 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.0144 | 0.03343 | 0.15259 | 0.15262 | +0.02 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.9338 | 0.00069 | 0.10521 | 0.10463 | -0.55 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.9338 | 0.03343 | 0.31499 | 0.30953 | -1.73 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.0144 | 0.00069 | 0.08826 | 0.08857 | +0.36 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.0144 | 0.03343 | 0.89491 | 0.89486 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.9338 | 0.00069 | 0.32972 | 0.32495 | -1.45 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.9338 | 0.03343 | 1.25239 | 1.25210 | -0.02 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.0144 | 0.00069 | 0.07171 | 0.07171 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.0144 | 0.03343 | 1.14370 | 1.14369 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.9338 | 0.00069 | 0.16711 | 0.16406 | -1.83 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.9338 | 0.03343 | 1.14586 | 1.15741 | +1.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.0144 | 0.00069 | 0.01781 | 0.01783 | +0.09 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.0144 | 0.03343 | 0.12524 | 0.12520 | -0.03 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.9338 | 0.00069 | 0.04374 | 0.04328 | -1.06 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.9338 | 0.03343 | 0.38389 | 0.37542 | -2.21 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.0144 | 0.00069 | 0.01062 | 0.01083 | +2.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.0144 | 0.03343 | 0.14906 | 0.14906 | +0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.9338 | 0.00069 | 0.10052 | 0.09865 | -1.86 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.9338 | 0.03343 | 0.31353 | 0.30742 | -1.95 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.0144 | 0.00069 | 0.05808 | 0.05846 | +0.64 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.0144 | 0.03343 | 0.86657 | 0.86648 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.9338 | 0.00069 | 0.29856 | 0.29716 | -0.47 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.9338 | 0.03343 | 1.23562 | 1.23620 | +0.05 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.0144 | 0.00069 | 0.07044 | 0.07040 | -0.07 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.0144 | 0.03343 | 1.14370 | 1.14369 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.9338 | 0.00069 | 0.16921 | 0.16556 | -2.16 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.9338 | 0.03343 | 1.14521 | 1.16240 | +1.50 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.0144 | 0.00069 | 0.01473 | 0.01467 | -0.42 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.0144 | 0.03343 | 0.12072 | 0.12069 | -0.02 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.9338 | 0.00069 | 0.00185 | 0.00122 | -33.91 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.9338 | 0.03343 | 0.37462 | 0.36562 | -2.40 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.0144 | 0.00069 | 0.00760 | 0.00795 | +4.55 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.0144 | 0.03343 | 0.14574 | 0.14574 | +0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.9338 | 0.00069 | 0.10135 | 0.10077 | -0.58 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.9338 | 0.03343 | 0.31235 | 0.30694 | -1.73 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.0144 | 0.01329 | 0.06472 | 0.06471 | -0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.0144 | 0.22343 | 0.51480 | 0.51442 | -0.07 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.9338 | 0.01329 | 0.19198 | 0.19047 | -0.78 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.9338 | 0.22343 | 0.64566 | 0.64385 | -0.28 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.0144 | 0.01329 | 0.02187 | 0.02186 | -0.05 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.0144 | 0.22343 | 0.61708 | 0.61703 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.9338 | 0.01329 | 0.03958 | 0.03910 | -1.23 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.9338 | 0.22343 | 0.61794 | 0.61798 | +0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.0144 | 0.01264 | 0.09953 | 0.09954 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.0144 | 0.22278 | 0.26445 | 0.26417 | -0.11 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.9338 | 0.01264 | 0.43904 | 0.43087 | -1.86 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.9338 | 0.22278 | 0.62981 | 0.62006 | -1.55 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.0144 | 0.01264 | 0.01880 | 0.01879 | -0.05 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.0144 | 0.22278 | 0.19986 | 0.20070 | +0.42 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.9338 | 0.01264 | 0.03894 | 0.03877 | -0.43 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.9338 | 0.22278 | 0.20581 | 0.20849 | +1.30 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.0144 | 0.01329 | 0.03705 | 0.03701 | -0.11 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.0144 | 0.22343 | 0.47523 | 0.47518 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.9338 | 0.01329 | 0.21501 | 0.21449 | -0.24 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.9338 | 0.22343 | 0.85089 | 0.84571 | -0.61 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.0144 | 0.01329 | 0.02199 | 0.02199 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.0144 | 0.22343 | 0.61708 | 0.61702 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.9338 | 0.01329 | 0.10497 | 0.10477 | -0.20 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.9338 | 0.22343 | 0.64130 | 0.65512 | +2.15 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.0144 | 0.01264 | 0.08850 | 0.08854 | +0.05 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.0144 | 0.22278 | 0.25576 | 0.25500 | -0.30 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.9338 | 0.01264 | 0.40432 | 0.39694 | -1.83 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.9338 | 0.22278 | 0.60738 | 0.59694 | -1.72 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.0144 | 0.01264 | 0.01575 | 0.01575 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.0144 | 0.22278 | 0.20195 | 0.20283 | +0.44 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.9338 | 0.01264 | 0.03431 | 0.03370 | -1.78 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.9338 | 0.22278 | 0.20831 | 0.21063 | +1.11 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.0144 | 0.01295 | 0.05338 | 0.05336 | -0.04 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.0144 | 0.39332 | 0.05338 | 0.05336 | -0.04 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.9338 | 0.01295 | 0.14839 | 0.14712 | -0.86 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.9338 | 0.39332 | 0.14839 | 0.14712 | -0.86 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.0144 | 0.01230 | 0.10492 | 0.10544 | +0.49 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.0144 | 0.39267 | 0.10492 | 0.10544 | +0.49 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.9338 | 0.01230 | -0.10847 | -0.10927 | -0.73 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.9338 | 0.39267 | -0.10847 | -0.10927 | -0.73 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.0144 | 0.00387 | 0.03077 | 0.03101 | +0.80 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.0144 | 0.08379 | 0.70472 | 0.70462 | -0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.9338 | 0.00387 | 0.21838 | 0.21768 | -0.32 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.9338 | 0.08379 | 1.10060 | 1.10106 | +0.04 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.0144 | 0.00387 | 0.02607 | 0.02607 | +0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.0144 | 0.08379 | 0.93075 | 0.93075 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.9338 | 0.00387 | 0.11349 | 0.11329 | -0.18 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.9338 | 0.08379 | 0.93843 | 0.95378 | +1.64 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.0144 | 0.00371 | 0.01534 | 0.01531 | -0.18 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.0144 | 0.08363 | 0.23143 | 0.23141 | -0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.9338 | 0.00371 | -0.01791 | -0.01856 | -3.63 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.9338 | 0.08363 | 0.52535 | 0.52102 | -0.82 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.0144 | 0.00371 | 0.00772 | 0.00811 | +5.12 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.0144 | 0.08363 | 0.29363 | 0.29363 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.9338 | 0.00371 | 0.08755 | 0.08711 | -0.50 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.9338 | 0.08363 | 0.42771 | 0.42390 | -0.89 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.0144 | 0.00387 | 0.05931 | 0.05932 | +0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.0144 | 0.08379 | 0.72337 | 0.72339 | +0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.9338 | 0.00387 | 0.12425 | 0.12313 | -0.90 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.9338 | 0.08379 | 0.79449 | 0.79348 | -0.13 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.0144 | 0.00387 | 0.02745 | 0.02747 | +0.07 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.0144 | 0.08379 | 0.93076 | 0.93075 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.9338 | 0.00387 | 0.03611 | 0.03600 | -0.28 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.9338 | 0.08379 | 0.93102 | 0.93098 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.0144 | 0.00371 | 0.01570 | 0.01550 | -1.24 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.0144 | 0.08363 | 0.22955 | 0.22946 | -0.04 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.9338 | 0.00371 | -0.01115 | -0.01195 | -7.22 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.9338 | 0.08363 | 0.47769 | 0.47485 | -0.59 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.0144 | 0.00371 | 0.00806 | 0.00827 | +2.62 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.0144 | 0.08363 | 0.29363 | 0.29363 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.9338 | 0.00371 | 0.09305 | 0.09231 | -0.80 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.9338 | 0.08363 | 0.38327 | 0.38456 | +0.34 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.0144 | 0.00361 | 0.02539 | 0.02569 | +1.16 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.0144 | 0.13862 | 0.02539 | 0.02569 | +1.16 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.9338 | 0.00361 | -0.04255 | -0.04296 | -0.96 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.9338 | 0.13862 | -0.04255 | -0.04296 | -0.96 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.0144 | 0.00345 | 0.14338 | 0.14317 | -0.14 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.0144 | 0.13846 | 0.14338 | 0.14317 | -0.14 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.9338 | 0.00345 | 0.36596 | 0.36176 | -1.15 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.9338 | 0.13846 | 0.36596 | 0.36176 | -1.15 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.0144 | 0.00229 | 0.05763 | 0.05751 | -0.20 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.0144 | 0.04883 | 0.81325 | 0.81321 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.9338 | 0.00229 | 0.12289 | 0.12151 | -1.13 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.9338 | 0.04883 | 0.87903 | 0.87776 | -0.14 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.0144 | 0.00229 | 0.03324 | 0.03323 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.0144 | 0.04883 | 1.05235 | 1.05234 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.9338 | 0.00229 | 0.04353 | 0.04332 | -0.50 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.9338 | 0.04883 | 1.05291 | 1.05288 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.0144 | 0.00220 | 0.06376 | 0.06371 | -0.07 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.0144 | 0.04875 | 0.32078 | 0.32083 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.9338 | 0.00220 | 0.32934 | 0.32341 | -1.80 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.9338 | 0.04875 | 0.60419 | 0.59823 | -0.99 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.0144 | 0.00220 | 0.01491 | 0.01489 | -0.11 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.0144 | 0.04875 | 0.34531 | 0.34530 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.9338 | 0.00220 | 0.03434 | 0.03344 | -2.61 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.9338 | 0.04875 | 0.34760 | 0.34778 | +0.05 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.00229 | 0.04493 | 0.04489 | -0.08 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.04883 | 0.79155 | 0.79153 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.00229 | 0.25609 | 0.25348 | -1.02 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.04883 | 1.16835 | 1.16778 | -0.05 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.00229 | 0.03342 | 0.03343 | +0.05 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.04883 | 1.05235 | 1.05234 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.00229 | 0.12457 | 0.12331 | -1.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.04883 | 1.05591 | 1.06868 | +1.21 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.00220 | 0.04635 | 0.04640 | +0.10 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.04875 | 0.29998 | 0.30007 | +0.03 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.00220 | 0.26135 | 0.25758 | -1.44 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.04875 | 0.53158 | 0.52776 | -0.72 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.00220 | 0.01354 | 0.01350 | -0.29 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.04875 | 0.34531 | 0.34531 | +0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.00220 | 0.02596 | 0.02550 | -1.76 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.04875 | 0.34622 | 0.34648 | +0.07 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.00207 | 0.04024 | 0.04005 | -0.48 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.07757 | 0.04024 | 0.04005 | -0.48 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.00207 | 0.03213 | 0.03132 | -2.50 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.07757 | 0.03213 | 0.03132 | -2.50 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.00198 | 0.10722 | 0.10772 | +0.47 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.07748 | 0.10722 | 0.10772 | +0.47 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.00198 | -0.10796 | -0.10870 | -0.68 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.07748 | -0.10796 | -0.10870 | -0.68 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.0144 | 0.00071 | 0.06791 | 0.06806 | +0.23 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.0144 | 0.04305 | 0.75287 | 0.75280 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.9338 | 0.00071 | 0.33108 | 0.32961 | -0.44 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.9338 | 0.04305 | 1.15092 | 1.15122 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.0144 | 0.00071 | 0.05831 | 0.05830 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.0144 | 0.04305 | 0.98588 | 0.98584 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.9338 | 0.00071 | 0.16570 | 0.16454 | -0.70 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.9338 | 0.04305 | 0.99052 | 1.00309 | +1.27 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.0144 | 0.00071 | 0.04729 | 0.04754 | +0.53 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.0144 | 0.04305 | 0.73342 | 0.73336 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.9338 | 0.00071 | 0.27353 | 0.27216 | -0.50 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.9338 | 0.04305 | 1.13149 | 1.13174 | +0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.0144 | 0.00071 | 0.06885 | 0.06884 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.0144 | 0.04305 | 0.99613 | 0.99614 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.9338 | 0.00071 | 0.21239 | 0.21140 | -0.47 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.9338 | 0.04305 | 1.00193 | 1.01540 | +1.34 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.0144 | 0.00071 | 0.06791 | 0.06806 | +0.23 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.0144 | 0.04305 | 0.75287 | 0.75280 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.9338 | 0.00071 | 0.33108 | 0.32961 | -0.44 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.9338 | 0.04305 | 1.15092 | 1.15122 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.0144 | 0.00071 | 0.05831 | 0.05830 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.0144 | 0.04305 | 0.98588 | 0.98584 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.9338 | 0.00071 | 0.16570 | 0.16454 | -0.70 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.9338 | 0.04305 | 0.99052 | 1.00309 | +1.27 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.0144 | 0.00071 | 0.02715 | 0.02712 | -0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.0144 | 0.04305 | 0.25726 | 0.25718 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.9338 | 0.00071 | 0.07211 | 0.07157 | -0.74 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.9338 | 0.04305 | 0.56078 | 0.54806 | -2.27 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.0144 | 0.00071 | 0.01924 | 0.01920 | -0.23 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.0144 | 0.04305 | 0.32233 | 0.32232 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.9338 | 0.00071 | 0.11263 | 0.11194 | -0.62 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.9338 | 0.04305 | 0.44581 | 0.44426 | -0.35 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.0144 | 0.00071 | 0.02715 | 0.02712 | -0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.0144 | 0.04305 | 0.25726 | 0.25718 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.9338 | 0.00071 | 0.07211 | 0.07157 | -0.74 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.9338 | 0.04305 | 0.56078 | 0.54806 | -2.27 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.0144 | 0.00071 | 0.01924 | 0.01920 | -0.23 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.0144 | 0.04305 | 0.32233 | 0.32232 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.9338 | 0.00071 | 0.11263 | 0.11194 | -0.62 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.9338 | 0.04305 | 0.44581 | 0.44426 | -0.35 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.0144 | 0.00071 | 0.02090 | 0.02090 | +0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.0144 | 0.04305 | 0.24914 | 0.24909 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.9338 | 0.00071 | 0.02581 | 0.02514 | -2.60 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.9338 | 0.04305 | 0.55006 | 0.53674 | -2.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.0144 | 0.00071 | 0.02068 | 0.02078 | +0.46 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.0144 | 0.04305 | 0.32367 | 0.32367 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.9338 | 0.00071 | 0.14855 | 0.14797 | -0.39 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.9338 | 0.04305 | 0.45197 | 0.45069 | -0.28 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.0144 | 0.00071 | 0.06783 | 0.06798 | +0.22 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.0144 | 0.04305 | 0.75286 | 0.75278 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.9338 | 0.00071 | 0.33108 | 0.32962 | -0.44 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.9338 | 0.04305 | 1.15095 | 1.15125 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.0144 | 0.00071 | 0.05843 | 0.05843 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.0144 | 0.04305 | 0.98601 | 0.98597 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.9338 | 0.00071 | 0.16574 | 0.16458 | -0.70 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.9338 | 0.04305 | 0.99063 | 1.00319 | +1.27 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.0144 | 0.00071 | 0.04718 | 0.04742 | +0.52 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.0144 | 0.04305 | 0.73331 | 0.73325 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.9338 | 0.00071 | 0.27352 | 0.27215 | -0.50 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.9338 | 0.04305 | 1.13145 | 1.13170 | +0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.0144 | 0.00071 | 0.06888 | 0.06886 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.0144 | 0.04305 | 0.99616 | 0.99617 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.9338 | 0.00071 | 0.21239 | 0.21140 | -0.47 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.9338 | 0.04305 | 1.00195 | 1.01542 | +1.34 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.0144 | 0.00071 | 0.06783 | 0.06798 | +0.22 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.0144 | 0.04305 | 0.75286 | 0.75278 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.9338 | 0.00071 | 0.33108 | 0.32962 | -0.44 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.9338 | 0.04305 | 1.15095 | 1.15125 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.0144 | 0.00071 | 0.05843 | 0.05843 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.0144 | 0.04305 | 0.98601 | 0.98597 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.9338 | 0.00071 | 0.16574 | 0.16458 | -0.70 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.9338 | 0.04305 | 0.99063 | 1.00319 | +1.27 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.0144 | 0.00071 | 0.02728 | 0.02726 | -0.08 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.0144 | 0.04305 | 0.25735 | 0.25727 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.9338 | 0.00071 | 0.07210 | 0.07157 | -0.74 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.9338 | 0.04305 | 0.56078 | 0.54807 | -2.27 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.0144 | 0.00071 | 0.01927 | 0.01923 | -0.21 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.0144 | 0.04305 | 0.32220 | 0.32219 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.9338 | 0.00071 | 0.11262 | 0.11192 | -0.62 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.9338 | 0.04305 | 0.44579 | 0.44424 | -0.35 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.0144 | 0.00071 | 0.02728 | 0.02726 | -0.08 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.0144 | 0.04305 | 0.25735 | 0.25727 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.9338 | 0.00071 | 0.07210 | 0.07157 | -0.74 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.9338 | 0.04305 | 0.56078 | 0.54807 | -2.27 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.0144 | 0.00071 | 0.01927 | 0.01923 | -0.21 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.0144 | 0.04305 | 0.32220 | 0.32219 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.9338 | 0.00071 | 0.11262 | 0.11192 | -0.62 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.9338 | 0.04305 | 0.44579 | 0.44424 | -0.35 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.0144 | 0.00071 | 0.02100 | 0.02101 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.0144 | 0.04305 | 0.24930 | 0.24926 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.9338 | 0.00071 | 0.02582 | 0.02514 | -2.60 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.9338 | 0.04305 | 0.55010 | 0.53678 | -2.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.0144 | 0.00071 | 0.02076 | 0.02085 | +0.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.0144 | 0.04305 | 0.32360 | 0.32360 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.9338 | 0.00071 | 0.14854 | 0.14796 | -0.39 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.9338 | 0.04305 | 0.45197 | 0.45069 | -0.28 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.00071 | 0.07784 | 0.07792 | +0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.04305 | 0.75879 | 0.75880 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.00071 | 0.34383 | 0.33802 | -1.69 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.04305 | 1.13339 | 1.13221 | -0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.00071 | 0.05839 | 0.05839 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.04305 | 0.98555 | 0.98551 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.00071 | 0.14531 | 0.14285 | -1.69 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.04305 | 0.99052 | 1.00289 | +1.25 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.00071 | 0.02964 | 0.02956 | -0.28 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.04305 | 0.25886 | 0.25876 | -0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.00071 | 0.08262 | 0.08208 | -0.65 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.04305 | 0.51324 | 0.50521 | -1.56 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.00071 | 0.01930 | 0.01929 | -0.05 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.04305 | 0.32212 | 0.32212 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.00071 | 0.10158 | 0.09987 | -1.69 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.04305 | 0.40231 | 0.40466 | +0.59 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.00071 | 0.09356 | 0.09346 | -0.11 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.04305 | 0.77417 | 0.77415 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.00071 | 0.13336 | 0.13248 | -0.66 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.04305 | 0.81722 | 0.81620 | -0.12 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.00071 | 0.05827 | 0.05827 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.04305 | 0.98565 | 0.98562 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.00071 | 0.06035 | 0.06067 | +0.52 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.04305 | 0.98630 | 0.98622 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.00071 | 0.06691 | 0.06697 | +0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.04305 | 0.29703 | 0.29706 | +0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.00071 | 0.32276 | 0.31779 | -1.54 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.04305 | 0.56013 | 0.55529 | -0.86 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.00071 | 0.02048 | 0.02047 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.04305 | 0.32229 | 0.32228 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.00071 | 0.02938 | 0.02910 | -0.95 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.04305 | 0.32311 | 0.32325 | +0.04 | pass |
