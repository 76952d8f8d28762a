| cell | arc | slew (ns) | load (pF) | ngspice (ns) | table (ns) | error (%) | result |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.0161 | 0.00238 | 0.05847 | 0.05879 | +0.55 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.0161 | 0.09293 | 2.27763 | 2.27759 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 2.8498 | 0.00238 | 0.61986 | 0.61523 | -0.75 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 2.8498 | 0.09293 | 3.60133 | 3.60221 | +0.02 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.0161 | 0.00238 | 0.04994 | 0.04991 | -0.06 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.0161 | 0.09293 | 2.99715 | 2.99715 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 2.8498 | 0.00238 | 0.32710 | 0.32369 | -1.04 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 2.8498 | 0.09293 | 3.00332 | 3.04673 | +1.45 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.0161 | 0.00226 | 0.02722 | 0.02730 | +0.29 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.0161 | 0.09282 | 0.83207 | 0.83202 | -0.01 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 2.8498 | 0.00226 | 0.01748 | 0.01650 | -5.61 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 2.8498 | 0.09282 | 1.91915 | 1.90389 | -0.80 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.0161 | 0.00226 | 0.01733 | 0.01734 | +0.07 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.0161 | 0.09282 | 1.09248 | 1.09248 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 2.8498 | 0.00226 | 0.27058 | 0.26814 | -0.90 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 2.8498 | 0.09282 | 1.40548 | 1.42257 | +1.22 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.0161 | 0.00238 | 0.06564 | 0.06561 | -0.04 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.0161 | 0.09293 | 2.27446 | 2.27446 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 2.8498 | 0.00238 | 0.64050 | 0.63395 | -1.02 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 2.8498 | 0.09293 | 3.50633 | 3.50532 | -0.03 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.0161 | 0.00238 | 0.05018 | 0.05020 | +0.04 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.0161 | 0.09293 | 2.99715 | 2.99715 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 2.8498 | 0.00238 | 0.32707 | 0.32561 | -0.45 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 2.8498 | 0.09293 | 3.00709 | 3.04192 | +1.16 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.0161 | 0.00226 | 0.07119 | 0.07133 | +0.19 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.0161 | 0.09282 | 0.87623 | 0.87645 | +0.02 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 2.8498 | 0.00226 | 0.65656 | 0.65218 | -0.67 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 2.8498 | 0.09282 | 1.51378 | 1.50985 | -0.26 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.0161 | 0.00226 | 0.02082 | 0.02081 | -0.04 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.0161 | 0.09282 | 1.09248 | 1.09248 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 2.8498 | 0.00226 | 0.05648 | 0.05601 | -0.84 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 2.8498 | 0.09282 | 1.09401 | 1.09421 | +0.02 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.0161 | 0.00211 | 0.06952 | 0.06906 | -0.65 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.0161 | 0.15650 | 0.06952 | 0.06906 | -0.65 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 2.8498 | 0.00211 | 0.14839 | 0.14598 | -1.63 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 2.8498 | 0.15650 | 0.14839 | 0.14598 | -1.63 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.0161 | 0.00199 | 0.15940 | 0.16013 | +0.46 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.0161 | 0.15638 | 0.15940 | 0.16013 | +0.46 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 2.8498 | 0.00199 | -0.55019 | -0.55275 | -0.47 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 2.8498 | 0.15638 | -0.55019 | -0.55275 | -0.47 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.0161 | 0.00074 | 0.15909 | 0.15956 | +0.30 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.0161 | 0.06431 | 2.58079 | 2.58072 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 2.8498 | 0.00074 | 0.85674 | 0.84980 | -0.81 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 2.8498 | 0.06431 | 3.63226 | 3.63037 | -0.05 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.0161 | 0.00074 | 0.10930 | 0.10929 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.0161 | 0.06431 | 3.27279 | 3.27277 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 2.8498 | 0.00074 | 0.31997 | 0.31948 | -0.15 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 2.8498 | 0.06431 | 3.28134 | 3.32326 | +1.28 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.0161 | 0.00074 | 0.02479 | 0.02481 | +0.08 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.0161 | 0.06431 | 0.34523 | 0.34522 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 2.8498 | 0.00074 | 0.20380 | 0.20190 | -0.93 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 2.8498 | 0.06431 | 1.30924 | 1.29889 | -0.79 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.0161 | 0.00074 | 0.01909 | 0.01917 | +0.42 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.0161 | 0.06431 | 0.43546 | 0.43550 | +0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 2.8498 | 0.00074 | 0.26736 | 0.26616 | -0.45 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 2.8498 | 0.06431 | 0.91370 | 0.89618 | -1.92 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.0161 | 0.00074 | 0.14272 | 0.14330 | +0.40 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.0161 | 0.06431 | 2.56439 | 2.56443 | +0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 2.8498 | 0.00074 | 0.81787 | 0.81302 | -0.59 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 2.8498 | 0.06431 | 3.73331 | 3.73168 | -0.04 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.0161 | 0.00074 | 0.10930 | 0.10929 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.0161 | 0.06431 | 3.27279 | 3.27277 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 2.8498 | 0.00074 | 0.39619 | 0.39192 | -1.08 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 2.8498 | 0.06431 | 3.27835 | 3.30733 | +0.88 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.0161 | 0.00074 | 0.02595 | 0.02593 | -0.08 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.0161 | 0.06431 | 0.33980 | 0.33979 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 2.8498 | 0.00074 | 0.14072 | 0.13877 | -1.39 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 2.8498 | 0.06431 | 1.29729 | 1.28678 | -0.81 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.0161 | 0.00074 | 0.01662 | 0.01659 | -0.16 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.0161 | 0.06431 | 0.43081 | 0.43080 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 2.8498 | 0.00074 | 0.26823 | 0.26720 | -0.38 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 2.8498 | 0.06431 | 0.91326 | 0.89696 | -1.78 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.0161 | 0.00074 | 0.09646 | 0.09712 | +0.69 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.0161 | 0.06431 | 2.52043 | 2.52041 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 2.8498 | 0.00074 | 0.75736 | 0.75422 | -0.41 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 2.8498 | 0.06431 | 3.75060 | 3.75187 | +0.03 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.0161 | 0.00074 | 0.10840 | 0.10833 | -0.07 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.0161 | 0.06431 | 3.27279 | 3.27277 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 2.8498 | 0.00074 | 0.40680 | 0.40428 | -0.62 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 2.8498 | 0.06431 | 3.27630 | 3.31062 | +1.05 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.0161 | 0.00074 | 0.02128 | 0.02129 | +0.05 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.0161 | 0.06431 | 0.33274 | 0.33270 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 2.8498 | 0.00074 | 0.03186 | 0.03151 | -1.10 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 2.8498 | 0.06431 | 1.28275 | 1.27438 | -0.65 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.0161 | 0.00074 | 0.01208 | 0.01227 | +1.55 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.0161 | 0.06431 | 0.42596 | 0.42596 | +0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 2.8498 | 0.00074 | 0.28425 | 0.28311 | -0.40 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 2.8498 | 0.06431 | 0.91259 | 0.89659 | -1.75 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.0161 | 0.01368 | 0.10031 | 0.10028 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.0161 | 0.45218 | 1.50792 | 1.50762 | -0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 2.8498 | 0.01368 | 0.48277 | 0.48083 | -0.40 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 2.8498 | 0.45218 | 1.91584 | 1.91346 | -0.12 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.0161 | 0.01368 | 0.03282 | 0.03280 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.0161 | 0.45218 | 1.88182 | 1.88176 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 2.8498 | 0.01368 | 0.08293 | 0.08087 | -2.48 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 2.8498 | 0.45218 | 1.88370 | 1.88409 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.0161 | 0.01276 | 0.14892 | 0.14892 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.0161 | 0.45125 | 0.66669 | 0.66655 | -0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 2.8498 | 0.01276 | 1.11744 | 1.11022 | -0.65 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 2.8498 | 0.45125 | 1.71339 | 1.70578 | -0.44 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.0161 | 0.01276 | 0.02707 | 0.02705 | -0.08 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.0161 | 0.45125 | 0.66851 | 0.66861 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 2.8498 | 0.01276 | 0.08612 | 0.08550 | -0.72 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 2.8498 | 0.45125 | 0.67568 | 0.68114 | +0.81 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.0161 | 0.01368 | 0.05636 | 0.05630 | -0.09 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.0161 | 0.45218 | 1.44617 | 1.44613 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 2.8498 | 0.01368 | 0.52888 | 0.51889 | -1.89 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 2.8498 | 0.45218 | 2.67809 | 2.65451 | -0.88 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.0161 | 0.01368 | 0.03299 | 0.03297 | -0.04 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.0161 | 0.45218 | 1.88182 | 1.88181 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 2.8498 | 0.01368 | 0.28214 | 0.28228 | +0.05 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 2.8498 | 0.45218 | 1.94578 | 1.96382 | +0.93 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.0161 | 0.01276 | 0.13661 | 0.13664 | +0.03 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.0161 | 0.45125 | 0.65727 | 0.65705 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 2.8498 | 0.01276 | 1.04140 | 1.03475 | -0.64 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 2.8498 | 0.45125 | 1.66769 | 1.65813 | -0.57 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.0161 | 0.01276 | 0.02271 | 0.02269 | -0.11 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.0161 | 0.45125 | 0.66904 | 0.67002 | +0.15 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 2.8498 | 0.01276 | 0.07032 | 0.06978 | -0.76 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 2.8498 | 0.45125 | 0.67683 | 0.68336 | +0.97 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.0161 | 0.01328 | 0.08104 | 0.08093 | -0.13 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.0161 | 0.84668 | 0.08104 | 0.08093 | -0.13 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 2.8498 | 0.01328 | 0.35905 | 0.35750 | -0.43 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 2.8498 | 0.84668 | 0.35905 | 0.35750 | -0.43 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.0161 | 0.01235 | 0.15198 | 0.15288 | +0.59 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.0161 | 0.84575 | 0.15198 | 0.15288 | +0.59 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 2.8498 | 0.01235 | -0.55683 | -0.55961 | -0.50 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 2.8498 | 0.84575 | -0.55683 | -0.55961 | -0.50 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.0161 | 0.00400 | 0.04825 | 0.04874 | +1.03 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.0161 | 0.16195 | 2.05938 | 2.05929 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 2.8498 | 0.00400 | 0.56237 | 0.55965 | -0.48 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 2.8498 | 0.16195 | 3.37572 | 3.37695 | +0.04 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.0161 | 0.00400 | 0.03927 | 0.03925 | -0.05 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.0161 | 0.16195 | 2.70187 | 2.70187 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 2.8498 | 0.00400 | 0.28875 | 0.28679 | -0.68 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 2.8498 | 0.16195 | 2.71862 | 2.73265 | +0.52 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.0161 | 0.00378 | 0.02363 | 0.02377 | +0.59 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.0161 | 0.16172 | 0.72674 | 0.72670 | -0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 2.8498 | 0.00378 | -0.02993 | -0.03022 | -0.98 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 2.8498 | 0.16172 | 1.78505 | 1.77065 | -0.81 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.0161 | 0.00378 | 0.01326 | 0.01333 | +0.49 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.0161 | 0.16172 | 0.95054 | 0.95054 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 2.8498 | 0.00378 | 0.24264 | 0.24120 | -0.59 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 2.8498 | 0.16172 | 1.30649 | 1.31025 | +0.29 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.0161 | 0.00400 | 0.09557 | 0.09556 | -0.02 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.0161 | 0.16195 | 2.09440 | 2.09443 | +0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 2.8498 | 0.00400 | 0.39251 | 0.39070 | -0.46 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 2.8498 | 0.16195 | 2.41796 | 2.41643 | -0.06 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.0161 | 0.00400 | 0.04119 | 0.04120 | +0.04 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.0161 | 0.16195 | 2.70187 | 2.70186 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 2.8498 | 0.00400 | 0.06797 | 0.06723 | -1.09 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 2.8498 | 0.16195 | 2.70244 | 2.70239 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.0161 | 0.00378 | 0.02403 | 0.02388 | -0.62 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.0161 | 0.16172 | 0.72392 | 0.72378 | -0.02 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 2.8498 | 0.00378 | -0.01878 | -0.01902 | -1.29 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 2.8498 | 0.16172 | 1.62251 | 1.61438 | -0.50 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.0161 | 0.00378 | 0.01342 | 0.01355 | +1.03 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.0161 | 0.16172 | 0.95054 | 0.95054 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 2.8498 | 0.00378 | 0.25991 | 0.25899 | -0.36 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 2.8498 | 0.16172 | 1.19010 | 1.20266 | +1.06 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.0161 | 0.00369 | 0.04436 | 0.04494 | +1.31 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.0161 | 0.28396 | 0.04436 | 0.04494 | +1.31 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 2.8498 | 0.00369 | -0.31639 | -0.31737 | -0.31 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 2.8498 | 0.28396 | -0.31639 | -0.31737 | -0.31 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.0161 | 0.00346 | 0.20358 | 0.20282 | -0.37 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.0161 | 0.28373 | 0.20358 | 0.20282 | -0.37 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 2.8498 | 0.00346 | 0.81648 | 0.79693 | -2.39 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 2.8498 | 0.28373 | 0.81648 | 0.79693 | -2.39 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.0161 | 0.00238 | 0.09308 | 0.09283 | -0.27 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.0161 | 0.09419 | 2.34459 | 2.34457 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 2.8498 | 0.00238 | 0.39413 | 0.39144 | -0.68 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 2.8498 | 0.09419 | 2.65663 | 2.65471 | -0.07 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.0161 | 0.00238 | 0.05080 | 0.05079 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.0161 | 0.09419 | 3.03967 | 3.03966 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 2.8498 | 0.00238 | 0.08905 | 0.08730 | -1.97 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 2.8498 | 0.09419 | 3.04081 | 3.04090 | +0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.0161 | 0.00226 | 0.09919 | 0.09902 | -0.17 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.0161 | 0.09407 | 0.92354 | 0.92362 | +0.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 2.8498 | 0.00226 | 0.83198 | 0.82563 | -0.76 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 2.8498 | 0.09407 | 1.70902 | 1.70349 | -0.32 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.0161 | 0.00226 | 0.02410 | 0.02405 | -0.21 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.0161 | 0.09407 | 1.11043 | 1.11041 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 2.8498 | 0.00226 | 0.07759 | 0.07664 | -1.22 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 2.8498 | 0.09407 | 1.11463 | 1.11471 | +0.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.0161 | 0.00238 | 0.06856 | 0.06851 | -0.07 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.0161 | 0.09419 | 2.30826 | 2.30825 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 2.8498 | 0.00238 | 0.64102 | 0.63442 | -1.03 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 2.8498 | 0.09419 | 3.53831 | 3.53726 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.0161 | 0.00238 | 0.05089 | 0.05092 | +0.05 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.0161 | 0.09419 | 3.03967 | 3.03966 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 2.8498 | 0.00238 | 0.32538 | 0.32390 | -0.45 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 2.8498 | 0.09419 | 3.04869 | 3.08322 | +1.13 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.0161 | 0.00226 | 0.07343 | 0.07352 | +0.12 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.0161 | 0.09407 | 0.89296 | 0.89317 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 2.8498 | 0.00226 | 0.65804 | 0.65365 | -0.67 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 2.8498 | 0.09407 | 1.52827 | 1.52432 | -0.26 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.0161 | 0.00226 | 0.02275 | 0.02264 | -0.47 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.0161 | 0.09407 | 1.11043 | 1.11041 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 2.8498 | 0.00226 | 0.05510 | 0.05446 | -1.15 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 2.8498 | 0.09407 | 1.11195 | 1.11212 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.0161 | 0.00211 | 0.06586 | 0.06561 | -0.38 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.0161 | 0.15879 | 0.06586 | 0.06561 | -0.38 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 2.8498 | 0.00211 | 0.14657 | 0.14414 | -1.65 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 2.8498 | 0.15879 | 0.14657 | 0.14414 | -1.65 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.0161 | 0.00199 | 0.15537 | 0.15623 | +0.56 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.0161 | 0.15867 | 0.15537 | 0.15623 | +0.56 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 2.8498 | 0.00199 | -0.55121 | -0.55384 | -0.48 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 2.8498 | 0.15867 | -0.55121 | -0.55384 | -0.48 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.0161 | 0.00076 | 0.10466 | 0.10480 | +0.14 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.0161 | 0.08463 | 2.15828 | 2.15820 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 2.8498 | 0.00076 | 0.83517 | 0.83254 | -0.31 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 2.8498 | 0.08463 | 3.48207 | 3.48291 | +0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.0161 | 0.00076 | 0.08713 | 0.08712 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.0161 | 0.08463 | 2.81966 | 2.81956 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 2.8498 | 0.00076 | 0.39533 | 0.39309 | -0.57 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 2.8498 | 0.08463 | 2.83045 | 2.87399 | +1.54 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.0161 | 0.00076 | 0.07495 | 0.07529 | +0.46 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.0161 | 0.08463 | 2.12892 | 2.12887 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 2.8498 | 0.00076 | 0.70279 | 0.69955 | -0.46 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 2.8498 | 0.08463 | 3.45273 | 3.45365 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.0161 | 0.00076 | 0.10224 | 0.10219 | -0.05 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.0161 | 0.08463 | 2.83509 | 2.83513 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 2.8498 | 0.00076 | 0.51404 | 0.51277 | -0.25 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 2.8498 | 0.08463 | 2.84752 | 2.89315 | +1.60 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.0161 | 0.00076 | 0.10466 | 0.10480 | +0.14 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.0161 | 0.08463 | 2.15828 | 2.15820 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 2.8498 | 0.00076 | 0.83517 | 0.83254 | -0.31 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 2.8498 | 0.08463 | 3.48207 | 3.48291 | +0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.0161 | 0.00076 | 0.08713 | 0.08712 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.0161 | 0.08463 | 2.81966 | 2.81956 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 2.8498 | 0.00076 | 0.39533 | 0.39309 | -0.57 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 2.8498 | 0.08463 | 2.83045 | 2.87399 | +1.54 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.0161 | 0.00076 | 0.04348 | 0.04342 | -0.13 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.0161 | 0.08463 | 0.79242 | 0.79235 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 2.8498 | 0.00076 | 0.19936 | 0.19811 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 2.8498 | 0.08463 | 1.86986 | 1.85810 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.0161 | 0.00076 | 0.03217 | 0.03215 | -0.05 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.0161 | 0.08463 | 1.02856 | 1.02851 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 2.8498 | 0.00076 | 0.29480 | 0.29357 | -0.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 2.8498 | 0.08463 | 1.35566 | 1.36569 | +0.74 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.0161 | 0.00076 | 0.04348 | 0.04342 | -0.13 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.0161 | 0.08463 | 0.79242 | 0.79235 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 2.8498 | 0.00076 | 0.19936 | 0.19811 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 2.8498 | 0.08463 | 1.86986 | 1.85810 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.0161 | 0.00076 | 0.03217 | 0.03215 | -0.05 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.0161 | 0.08463 | 1.02856 | 1.02851 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 2.8498 | 0.00076 | 0.29480 | 0.29357 | -0.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 2.8498 | 0.08463 | 1.35566 | 1.36569 | +0.74 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.0161 | 0.00076 | 0.03312 | 0.03314 | +0.07 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.0161 | 0.08463 | 0.77864 | 0.77859 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 2.8498 | 0.00076 | 0.08355 | 0.08214 | -1.68 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 2.8498 | 0.08463 | 1.85263 | 1.83763 | -0.81 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.0161 | 0.00076 | 0.03562 | 0.03561 | -0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.0161 | 0.08463 | 1.03102 | 1.03102 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 2.8498 | 0.00076 | 0.39403 | 0.38753 | -1.65 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 2.8498 | 0.08463 | 1.36583 | 1.37830 | +0.91 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.0161 | 0.00076 | 0.10453 | 0.10466 | +0.12 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.0161 | 0.08463 | 2.15826 | 2.15816 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 2.8498 | 0.00076 | 0.83519 | 0.83256 | -0.31 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 2.8498 | 0.08463 | 3.48215 | 3.48297 | +0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.0161 | 0.00076 | 0.08736 | 0.08734 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.0161 | 0.08463 | 2.81989 | 2.81980 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 2.8498 | 0.00076 | 0.39539 | 0.39315 | -0.57 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 2.8498 | 0.08463 | 2.83065 | 2.87418 | +1.54 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.0161 | 0.00076 | 0.07472 | 0.07505 | +0.44 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.0161 | 0.08463 | 2.12870 | 2.12863 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 2.8498 | 0.00076 | 0.70278 | 0.69954 | -0.46 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 2.8498 | 0.08463 | 3.45265 | 3.45357 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.0161 | 0.00076 | 0.10232 | 0.10227 | -0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.0161 | 0.08463 | 2.83516 | 2.83520 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 2.8498 | 0.00076 | 0.51403 | 0.51275 | -0.25 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 2.8498 | 0.08463 | 2.84757 | 2.89319 | +1.60 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.0161 | 0.00076 | 0.10453 | 0.10466 | +0.12 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.0161 | 0.08463 | 2.15826 | 2.15816 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 2.8498 | 0.00076 | 0.83519 | 0.83256 | -0.31 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 2.8498 | 0.08463 | 3.48215 | 3.48297 | +0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.0161 | 0.00076 | 0.08736 | 0.08734 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.0161 | 0.08463 | 2.81989 | 2.81980 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 2.8498 | 0.00076 | 0.39539 | 0.39315 | -0.57 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 2.8498 | 0.08463 | 2.83065 | 2.87418 | +1.54 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.0161 | 0.00076 | 0.04373 | 0.04368 | -0.11 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.0161 | 0.08463 | 0.79257 | 0.79251 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 2.8498 | 0.00076 | 0.19935 | 0.19810 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 2.8498 | 0.08463 | 1.86987 | 1.85811 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.0161 | 0.00076 | 0.03217 | 0.03215 | -0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.0161 | 0.08463 | 1.02834 | 1.02830 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 2.8498 | 0.00076 | 0.29478 | 0.29355 | -0.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 2.8498 | 0.08463 | 1.35561 | 1.36564 | +0.74 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.0161 | 0.00076 | 0.04373 | 0.04368 | -0.11 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.0161 | 0.08463 | 0.79257 | 0.79251 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 2.8498 | 0.00076 | 0.19935 | 0.19810 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 2.8498 | 0.08463 | 1.86987 | 1.85811 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.0161 | 0.00076 | 0.03217 | 0.03215 | -0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.0161 | 0.08463 | 1.02834 | 1.02830 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 2.8498 | 0.00076 | 0.29478 | 0.29355 | -0.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 2.8498 | 0.08463 | 1.35561 | 1.36564 | +0.74 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.0161 | 0.00076 | 0.03334 | 0.03337 | +0.08 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.0161 | 0.08463 | 0.77893 | 0.77889 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 2.8498 | 0.00076 | 0.08355 | 0.08215 | -1.68 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 2.8498 | 0.08463 | 1.85271 | 1.83770 | -0.81 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.0161 | 0.00076 | 0.03570 | 0.03569 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.0161 | 0.08463 | 1.03090 | 1.03091 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 2.8498 | 0.00076 | 0.39402 | 0.38752 | -1.65 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 2.8498 | 0.08463 | 1.36582 | 1.37829 | +0.91 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0161 | 0.00076 | 0.11907 | 0.11919 | +0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0161 | 0.08463 | 2.16719 | 2.16731 | +0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 2.8498 | 0.00076 | 0.86818 | 0.86263 | -0.64 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 2.8498 | 0.08463 | 3.39530 | 3.39190 | -0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0161 | 0.00076 | 0.08719 | 0.08717 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0161 | 0.08463 | 2.81865 | 2.81859 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 2.8498 | 0.00076 | 0.35013 | 0.34662 | -1.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 2.8498 | 0.08463 | 2.83335 | 2.86727 | +1.20 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0161 | 0.00076 | 0.04778 | 0.04765 | -0.27 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0161 | 0.08463 | 0.79529 | 0.79515 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 2.8498 | 0.00076 | 0.24034 | 0.23816 | -0.91 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 2.8498 | 0.08463 | 1.70738 | 1.67456 | -1.92 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0161 | 0.00076 | 0.03217 | 0.03216 | -0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0161 | 0.08463 | 1.02810 | 1.02807 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 2.8498 | 0.00076 | 0.26049 | 0.25832 | -0.83 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 2.8498 | 0.08463 | 1.24622 | 1.25623 | +0.80 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0161 | 0.00076 | 0.14443 | 0.14408 | -0.24 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0161 | 0.08463 | 2.19156 | 2.19132 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 2.8498 | 0.00076 | 0.30039 | 0.29909 | -0.43 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 2.8498 | 0.08463 | 2.35668 | 2.35521 | -0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0161 | 0.00076 | 0.08698 | 0.08688 | -0.11 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0161 | 0.08463 | 2.81859 | 2.81850 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 2.8498 | 0.00076 | 0.09654 | 0.09747 | +0.96 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 2.8498 | 0.08463 | 2.82054 | 2.82041 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0161 | 0.00076 | 0.10308 | 0.10316 | +0.07 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0161 | 0.08463 | 0.85170 | 0.85171 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 2.8498 | 0.00076 | 0.82043 | 0.79933 | -2.57 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 2.8498 | 0.08463 | 1.59128 | 1.57085 | -1.28 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0161 | 0.00076 | 0.03361 | 0.03359 | -0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0161 | 0.08463 | 1.02837 | 1.02830 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 2.8498 | 0.00076 | 0.05684 | 0.05574 | -1.92 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 2.8498 | 0.08463 | 1.02994 | 1.03007 | +0.01 | pass |
