| cell | arc | slew (ns) | load (pF) | ngspice (ns) | table (ns) | error (%) | result |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.0144 | 0.00231 | 0.03511 | 0.03532 | +0.59 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.0144 | 0.04781 | 0.73174 | 0.73168 | -0.01 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.9338 | 0.00231 | 0.21896 | 0.21752 | -0.66 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.9338 | 0.04781 | 1.11772 | 1.11786 | +0.01 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.0144 | 0.00231 | 0.03170 | 0.03169 | -0.04 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.0144 | 0.04781 | 0.97687 | 0.97686 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.9338 | 0.00231 | 0.12541 | 0.12485 | -0.44 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.9338 | 0.04781 | 0.98445 | 0.99915 | +1.49 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.0144 | 0.00223 | 0.01747 | 0.01751 | +0.24 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.0144 | 0.04773 | 0.26272 | 0.26268 | -0.02 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.9338 | 0.00223 | 0.00500 | 0.00464 | -7.12 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.9338 | 0.04773 | 0.56803 | 0.55367 | -2.53 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.0144 | 0.00223 | 0.00997 | 0.01023 | +2.58 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.0144 | 0.04773 | 0.33574 | 0.33574 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.9338 | 0.00223 | 0.09740 | 0.09652 | -0.90 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.9338 | 0.04773 | 0.45813 | 0.45773 | -0.09 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.00231 | 0.04152 | 0.04149 | -0.07 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.04781 | 0.72987 | 0.72985 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.00231 | 0.22246 | 0.21987 | -1.17 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.04781 | 1.08825 | 1.08733 | -0.08 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.00231 | 0.03198 | 0.03200 | +0.06 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.04781 | 0.97687 | 0.97686 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.00231 | 0.12773 | 0.12641 | -1.03 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.04781 | 0.98409 | 0.99809 | +1.42 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.00223 | 0.04411 | 0.04417 | +0.13 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.04773 | 0.28950 | 0.28960 | +0.04 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.00223 | 0.23734 | 0.23399 | -1.41 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.04773 | 0.49951 | 0.49615 | -0.67 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.00223 | 0.01260 | 0.01260 | +0.02 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.04773 | 0.33574 | 0.33575 | +0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.00223 | 0.02624 | 0.02580 | -1.69 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.04773 | 0.33664 | 0.33690 | +0.08 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.00210 | 0.04296 | 0.04268 | -0.65 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.07577 | 0.04296 | 0.04268 | -0.65 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.00210 | 0.03843 | 0.03772 | -1.86 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.07577 | 0.03843 | 0.03772 | -1.86 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.00202 | 0.10801 | 0.10849 | +0.45 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.07568 | 0.10801 | 0.10849 | +0.45 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.00202 | -0.08097 | -0.08169 | -0.89 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.07568 | -0.08097 | -0.08169 | -0.89 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.0144 | 0.00069 | 0.09501 | 0.09526 | +0.26 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.0144 | 0.03343 | 0.85902 | 0.85892 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.9338 | 0.00069 | 0.31247 | 0.30682 | -1.81 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.9338 | 0.03343 | 1.15720 | 1.15618 | -0.09 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.0144 | 0.00069 | 0.06940 | 0.06940 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.0144 | 0.03343 | 1.09090 | 1.09088 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.9338 | 0.00069 | 0.13975 | 0.13958 | -0.12 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.9338 | 0.03343 | 1.09564 | 1.10493 | +0.85 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.0144 | 0.00069 | 0.01708 | 0.01712 | +0.23 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.0144 | 0.03343 | 0.12859 | 0.12846 | -0.10 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.9338 | 0.00069 | 0.06984 | 0.06941 | -0.63 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.9338 | 0.03343 | 0.39176 | 0.38369 | -2.06 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.0144 | 0.00069 | 0.01216 | 0.01250 | +2.75 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.0144 | 0.03343 | 0.15288 | 0.15288 | +0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.9338 | 0.00069 | 0.10608 | 0.10413 | -1.83 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.9338 | 0.03343 | 0.31523 | 0.30903 | -1.97 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.0144 | 0.00069 | 0.08423 | 0.08453 | +0.35 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.0144 | 0.03343 | 0.84822 | 0.84818 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.9338 | 0.00069 | 0.30188 | 0.29844 | -1.14 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.9338 | 0.03343 | 1.19017 | 1.18948 | -0.06 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.0144 | 0.00069 | 0.06939 | 0.06939 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.0144 | 0.03343 | 1.09090 | 1.09088 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.9338 | 0.00069 | 0.16703 | 0.16341 | -2.17 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.9338 | 0.03343 | 1.09544 | 1.10809 | +1.16 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.0144 | 0.00069 | 0.01797 | 0.01799 | +0.09 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.0144 | 0.03343 | 0.12543 | 0.12539 | -0.03 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.9338 | 0.00069 | 0.04707 | 0.04662 | -0.94 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.9338 | 0.03343 | 0.38439 | 0.37598 | -2.19 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.0144 | 0.00069 | 0.01074 | 0.01096 | +1.97 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.0144 | 0.03343 | 0.14922 | 0.14922 | +0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.9338 | 0.00069 | 0.10068 | 0.09882 | -1.85 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.9338 | 0.03343 | 0.31356 | 0.30739 | -1.97 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.0144 | 0.00069 | 0.05509 | 0.05544 | +0.65 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.0144 | 0.03343 | 0.82085 | 0.82076 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.9338 | 0.00069 | 0.27930 | 0.27804 | -0.45 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.9338 | 0.03343 | 1.18080 | 1.18137 | +0.05 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.0144 | 0.00069 | 0.06803 | 0.06798 | -0.07 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.0144 | 0.03343 | 1.09090 | 1.09088 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.9338 | 0.00069 | 0.16423 | 0.16091 | -2.02 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.9338 | 0.03343 | 1.09486 | 1.11366 | +1.72 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.0144 | 0.00069 | 0.01478 | 0.01474 | -0.28 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.0144 | 0.03343 | 0.12080 | 0.12078 | -0.02 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.9338 | 0.00069 | 0.00490 | 0.00461 | -5.93 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.9338 | 0.03343 | 0.37488 | 0.37236 | -0.67 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.0144 | 0.00069 | 0.00760 | 0.00795 | +4.61 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.0144 | 0.03343 | 0.14574 | 0.14574 | +0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.9338 | 0.00069 | 0.10045 | 0.09876 | -1.68 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.9338 | 0.03343 | 0.31213 | 0.30601 | -1.96 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.0144 | 0.01353 | 0.06335 | 0.06333 | -0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.0144 | 0.22367 | 0.48810 | 0.48773 | -0.08 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.9338 | 0.01353 | 0.18997 | 0.18855 | -0.75 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.9338 | 0.22367 | 0.61956 | 0.61787 | -0.27 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.0144 | 0.01353 | 0.02142 | 0.02142 | +0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.0144 | 0.22367 | 0.58639 | 0.58633 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.9338 | 0.01353 | 0.03928 | 0.03875 | -1.34 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.9338 | 0.22367 | 0.58726 | 0.58732 | +0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.0144 | 0.01289 | 0.09622 | 0.09624 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.0144 | 0.22303 | 0.26042 | 0.26015 | -0.10 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.9338 | 0.01289 | 0.41195 | 0.40415 | -1.89 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.9338 | 0.22303 | 0.60204 | 0.59262 | -1.56 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.0144 | 0.01289 | 0.01825 | 0.01823 | -0.10 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.0144 | 0.22303 | 0.19963 | 0.20041 | +0.39 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.9338 | 0.01289 | 0.03846 | 0.03829 | -0.46 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.9338 | 0.22303 | 0.20570 | 0.20840 | +1.31 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.0144 | 0.01353 | 0.03557 | 0.03552 | -0.14 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.0144 | 0.22367 | 0.44913 | 0.44908 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.9338 | 0.01353 | 0.18182 | 0.18130 | -0.29 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.9338 | 0.22367 | 0.80544 | 0.79782 | -0.95 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.0144 | 0.01353 | 0.02145 | 0.02144 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.0144 | 0.22367 | 0.58639 | 0.58633 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.9338 | 0.01353 | 0.10815 | 0.10793 | -0.20 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.9338 | 0.22367 | 0.61685 | 0.63080 | +2.26 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.0144 | 0.01289 | 0.08524 | 0.08528 | +0.05 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.0144 | 0.22303 | 0.25133 | 0.25062 | -0.28 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.9338 | 0.01289 | 0.37617 | 0.36926 | -1.84 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.9338 | 0.22303 | 0.57839 | 0.56838 | -1.73 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.0144 | 0.01289 | 0.01531 | 0.01530 | -0.08 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.0144 | 0.22303 | 0.20161 | 0.20246 | +0.42 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.9338 | 0.01289 | 0.03396 | 0.03331 | -1.92 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.9338 | 0.22303 | 0.20804 | 0.21030 | +1.08 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.0144 | 0.01320 | 0.05343 | 0.05340 | -0.05 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.0144 | 0.39356 | 0.05343 | 0.05340 | -0.05 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.9338 | 0.01320 | 0.15000 | 0.14878 | -0.81 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.9338 | 0.39356 | 0.15000 | 0.14878 | -0.81 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.0144 | 0.01255 | 0.10291 | 0.10344 | +0.52 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.0144 | 0.39292 | 0.10291 | 0.10344 | +0.52 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.9338 | 0.01255 | -0.08254 | -0.08335 | -0.98 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.9338 | 0.39292 | -0.08254 | -0.08335 | -0.98 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.0144 | 0.00393 | 0.02928 | 0.02952 | +0.80 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.0144 | 0.08385 | 0.66506 | 0.66496 | -0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.9338 | 0.00393 | 0.19837 | 0.19774 | -0.32 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.9338 | 0.08385 | 1.04898 | 1.04950 | +0.05 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.0144 | 0.00393 | 0.02525 | 0.02524 | -0.06 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.0144 | 0.08385 | 0.88412 | 0.88411 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.9338 | 0.00393 | 0.10968 | 0.10924 | -0.40 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.9338 | 0.08385 | 0.89697 | 0.91307 | +1.80 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.0144 | 0.00377 | 0.01538 | 0.01536 | -0.13 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.0144 | 0.08369 | 0.23160 | 0.23157 | -0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.9338 | 0.00377 | -0.01195 | -0.01255 | -5.09 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.9338 | 0.08369 | 0.52565 | 0.52134 | -0.82 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.0144 | 0.00377 | 0.00772 | 0.00810 | +5.03 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.0144 | 0.08369 | 0.29363 | 0.29363 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.9338 | 0.00377 | 0.08663 | 0.08621 | -0.48 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.9338 | 0.08369 | 0.42748 | 0.42361 | -0.90 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.0144 | 0.00393 | 0.05766 | 0.05766 | +0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.0144 | 0.08385 | 0.68415 | 0.68418 | +0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.9338 | 0.00393 | 0.12424 | 0.12319 | -0.85 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.9338 | 0.08385 | 0.75748 | 0.75655 | -0.12 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.0144 | 0.00393 | 0.02672 | 0.02673 | +0.07 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.0144 | 0.08385 | 0.88412 | 0.88411 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.9338 | 0.00393 | 0.03601 | 0.03586 | -0.40 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.9338 | 0.08385 | 0.88438 | 0.88435 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.0144 | 0.00377 | 0.01570 | 0.01551 | -1.24 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.0144 | 0.08369 | 0.22955 | 0.22946 | -0.04 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.9338 | 0.00377 | -0.01113 | -0.01194 | -7.22 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.9338 | 0.08369 | 0.47769 | 0.47486 | -0.59 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.0144 | 0.00377 | 0.00806 | 0.00827 | +2.62 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.0144 | 0.08369 | 0.29363 | 0.29363 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.9338 | 0.00377 | 0.09305 | 0.09230 | -0.80 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.9338 | 0.08369 | 0.38327 | 0.38456 | +0.34 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.0144 | 0.00367 | 0.02540 | 0.02569 | +1.16 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.0144 | 0.13868 | 0.02540 | 0.02569 | +1.16 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.9338 | 0.00367 | -0.04255 | -0.04296 | -0.96 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.9338 | 0.13868 | -0.04255 | -0.04296 | -0.96 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.0144 | 0.00351 | 0.14058 | 0.14038 | -0.14 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.0144 | 0.13852 | 0.14058 | 0.14038 | -0.14 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.9338 | 0.00351 | 0.34345 | 0.33948 | -1.15 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.9338 | 0.13852 | 0.34345 | 0.33948 | -1.15 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.0144 | 0.00232 | 0.05573 | 0.05563 | -0.18 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.0144 | 0.04886 | 0.76876 | 0.76872 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.9338 | 0.00232 | 0.12320 | 0.12187 | -1.08 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.9338 | 0.04886 | 0.83698 | 0.83577 | -0.14 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.0144 | 0.00232 | 0.03205 | 0.03204 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.0144 | 0.04886 | 0.99966 | 0.99965 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.9338 | 0.00232 | 0.04312 | 0.04274 | -0.88 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.9338 | 0.04886 | 1.00023 | 1.00020 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.0144 | 0.00223 | 0.06197 | 0.06192 | -0.08 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.0144 | 0.04878 | 0.31886 | 0.31891 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.9338 | 0.00223 | 0.30398 | 0.29858 | -1.78 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.9338 | 0.04878 | 0.57831 | 0.57284 | -0.94 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.0144 | 0.00223 | 0.01475 | 0.01473 | -0.12 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.0144 | 0.04878 | 0.34526 | 0.34525 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.9338 | 0.00223 | 0.03381 | 0.03292 | -2.62 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.9338 | 0.04878 | 0.34755 | 0.34774 | +0.06 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.00232 | 0.04304 | 0.04299 | -0.11 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.04886 | 0.74751 | 0.74748 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.00232 | 0.22278 | 0.22018 | -1.16 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.04886 | 1.10498 | 1.10410 | -0.08 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.00232 | 0.03225 | 0.03227 | +0.06 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.04886 | 0.99966 | 0.99965 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.00232 | 0.12683 | 0.12553 | -1.03 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.04886 | 1.00621 | 1.02010 | +1.38 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.00223 | 0.04509 | 0.04514 | +0.10 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.04878 | 0.29854 | 0.29863 | +0.03 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.00223 | 0.23822 | 0.23484 | -1.42 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.04878 | 0.50749 | 0.50412 | -0.66 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.00223 | 0.01346 | 0.01342 | -0.29 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.04878 | 0.34526 | 0.34526 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.00223 | 0.02537 | 0.02496 | -1.62 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.04878 | 0.34615 | 0.34640 | +0.07 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.00210 | 0.04026 | 0.04006 | -0.51 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.07760 | 0.04026 | 0.04006 | -0.51 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.00210 | 0.03685 | 0.03611 | -1.99 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.07760 | 0.03685 | 0.03611 | -1.99 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.00202 | 0.10529 | 0.10581 | +0.50 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.07751 | 0.10529 | 0.10581 | +0.50 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.00202 | -0.08193 | -0.08268 | -0.91 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.07751 | -0.08193 | -0.08268 | -0.91 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.0144 | 0.00071 | 0.06426 | 0.06441 | +0.23 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.0144 | 0.04305 | 0.71060 | 0.71053 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.9338 | 0.00071 | 0.30543 | 0.30411 | -0.43 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.9338 | 0.04305 | 1.09662 | 1.09669 | +0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.0144 | 0.00071 | 0.05583 | 0.05582 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.0144 | 0.04305 | 0.93645 | 0.93641 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.9338 | 0.00071 | 0.16132 | 0.16023 | -0.68 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.9338 | 0.04305 | 0.94536 | 0.95904 | +1.45 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.0144 | 0.00071 | 0.04500 | 0.04524 | +0.53 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.0144 | 0.04305 | 0.69246 | 0.69240 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.9338 | 0.00071 | 0.25103 | 0.24981 | -0.49 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.9338 | 0.04305 | 1.07851 | 1.07848 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.0144 | 0.00071 | 0.06735 | 0.06733 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.0144 | 0.04305 | 0.94732 | 0.94732 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.9338 | 0.00071 | 0.20850 | 0.20759 | -0.44 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.9338 | 0.04305 | 0.95776 | 0.97221 | +1.51 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.0144 | 0.00071 | 0.06426 | 0.06441 | +0.23 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.0144 | 0.04305 | 0.71060 | 0.71053 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.9338 | 0.00071 | 0.30543 | 0.30411 | -0.43 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.9338 | 0.04305 | 1.09662 | 1.09669 | +0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.0144 | 0.00071 | 0.05583 | 0.05582 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.0144 | 0.04305 | 0.93645 | 0.93641 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.9338 | 0.00071 | 0.16132 | 0.16023 | -0.68 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.9338 | 0.04305 | 0.94536 | 0.95904 | +1.45 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.0144 | 0.00071 | 0.02750 | 0.02747 | -0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.0144 | 0.04305 | 0.25768 | 0.25760 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.9338 | 0.00071 | 0.07667 | 0.07617 | -0.65 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.9338 | 0.04305 | 0.56138 | 0.54873 | -2.25 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.0144 | 0.00071 | 0.01952 | 0.01948 | -0.18 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.0144 | 0.04305 | 0.32265 | 0.32264 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.9338 | 0.00071 | 0.11291 | 0.11224 | -0.59 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.9338 | 0.04305 | 0.44594 | 0.44439 | -0.35 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.0144 | 0.00071 | 0.02750 | 0.02747 | -0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.0144 | 0.04305 | 0.25768 | 0.25760 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.9338 | 0.00071 | 0.07667 | 0.07617 | -0.65 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.9338 | 0.04305 | 0.56138 | 0.54873 | -2.25 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.0144 | 0.00071 | 0.01952 | 0.01948 | -0.18 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.0144 | 0.04305 | 0.32265 | 0.32264 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.9338 | 0.00071 | 0.11291 | 0.11224 | -0.59 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.9338 | 0.04305 | 0.44594 | 0.44439 | -0.35 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.0144 | 0.00071 | 0.02097 | 0.02097 | +0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.0144 | 0.04305 | 0.24931 | 0.24926 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.9338 | 0.00071 | 0.03034 | 0.02971 | -2.07 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.9338 | 0.04305 | 0.55034 | 0.53707 | -2.41 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.0144 | 0.00071 | 0.02069 | 0.02078 | +0.44 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.0144 | 0.04305 | 0.32367 | 0.32367 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.9338 | 0.00071 | 0.14669 | 0.14613 | -0.38 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.9338 | 0.04305 | 0.45175 | 0.45042 | -0.29 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.0144 | 0.00071 | 0.06418 | 0.06432 | +0.22 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.0144 | 0.04305 | 0.71058 | 0.71050 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.9338 | 0.00071 | 0.30543 | 0.30411 | -0.43 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.9338 | 0.04305 | 1.09664 | 1.09671 | +0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.0144 | 0.00071 | 0.05595 | 0.05594 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.0144 | 0.04305 | 0.93657 | 0.93653 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.9338 | 0.00071 | 0.16135 | 0.16026 | -0.68 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.9338 | 0.04305 | 0.94546 | 0.95913 | +1.45 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.0144 | 0.00071 | 0.04489 | 0.04513 | +0.52 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.0144 | 0.04305 | 0.69235 | 0.69229 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.9338 | 0.00071 | 0.25102 | 0.24980 | -0.49 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.9338 | 0.04305 | 1.07848 | 1.07844 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.0144 | 0.00071 | 0.06737 | 0.06735 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.0144 | 0.04305 | 0.94734 | 0.94736 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.9338 | 0.00071 | 0.20850 | 0.20759 | -0.44 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.9338 | 0.04305 | 0.95777 | 0.97222 | +1.51 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.0144 | 0.00071 | 0.06418 | 0.06432 | +0.22 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.0144 | 0.04305 | 0.71058 | 0.71050 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.9338 | 0.00071 | 0.30543 | 0.30411 | -0.43 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.9338 | 0.04305 | 1.09664 | 1.09671 | +0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.0144 | 0.00071 | 0.05595 | 0.05594 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.0144 | 0.04305 | 0.93657 | 0.93653 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.9338 | 0.00071 | 0.16135 | 0.16026 | -0.68 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.9338 | 0.04305 | 0.94546 | 0.95913 | +1.45 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.0144 | 0.00071 | 0.02763 | 0.02761 | -0.08 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.0144 | 0.04305 | 0.25777 | 0.25769 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.9338 | 0.00071 | 0.07666 | 0.07616 | -0.65 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.9338 | 0.04305 | 0.56139 | 0.54873 | -2.25 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.0144 | 0.00071 | 0.01955 | 0.01951 | -0.18 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.0144 | 0.04305 | 0.32253 | 0.32252 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.9338 | 0.00071 | 0.11290 | 0.11223 | -0.59 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.9338 | 0.04305 | 0.44592 | 0.44436 | -0.35 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.0144 | 0.00071 | 0.02763 | 0.02761 | -0.08 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.0144 | 0.04305 | 0.25777 | 0.25769 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.9338 | 0.00071 | 0.07666 | 0.07616 | -0.65 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.9338 | 0.04305 | 0.56139 | 0.54873 | -2.25 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.0144 | 0.00071 | 0.01955 | 0.01951 | -0.18 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.0144 | 0.04305 | 0.32253 | 0.32252 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.9338 | 0.00071 | 0.11290 | 0.11223 | -0.59 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.9338 | 0.04305 | 0.44592 | 0.44436 | -0.35 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.0144 | 0.00071 | 0.02107 | 0.02108 | +0.05 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.0144 | 0.04305 | 0.24946 | 0.24942 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.9338 | 0.00071 | 0.03035 | 0.02972 | -2.07 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.9338 | 0.04305 | 0.55038 | 0.53711 | -2.41 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.0144 | 0.00071 | 0.02076 | 0.02085 | +0.40 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.0144 | 0.04305 | 0.32360 | 0.32360 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.9338 | 0.00071 | 0.14668 | 0.14612 | -0.38 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.9338 | 0.04305 | 0.45175 | 0.45042 | -0.29 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.00071 | 0.07401 | 0.07407 | +0.09 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.04305 | 0.71640 | 0.71640 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.00071 | 0.31208 | 0.30727 | -1.54 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.04305 | 1.07214 | 1.07014 | -0.19 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.00071 | 0.05592 | 0.05591 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.04305 | 0.93602 | 0.93600 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.00071 | 0.14531 | 0.14228 | -2.08 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.04305 | 0.94441 | 0.95764 | +1.40 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.00071 | 0.02994 | 0.02986 | -0.28 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.04305 | 0.25918 | 0.25908 | -0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.00071 | 0.08548 | 0.08498 | -0.58 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.04305 | 0.51370 | 0.50571 | -1.56 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.00071 | 0.01958 | 0.01956 | -0.09 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.04305 | 0.32245 | 0.32245 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.00071 | 0.10211 | 0.10030 | -1.78 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.04305 | 0.40256 | 0.40488 | +0.57 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.00071 | 0.08964 | 0.08953 | -0.13 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.04305 | 0.73170 | 0.73167 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.00071 | 0.13204 | 0.13122 | -0.62 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.04305 | 0.77737 | 0.77643 | -0.12 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.00071 | 0.05576 | 0.05575 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.04305 | 0.93610 | 0.93608 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.00071 | 0.05819 | 0.05852 | +0.56 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.04305 | 0.93686 | 0.93679 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.00071 | 0.06568 | 0.06574 | +0.09 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.04305 | 0.29576 | 0.29580 | +0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.00071 | 0.29814 | 0.29365 | -1.51 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.04305 | 0.53516 | 0.53081 | -0.81 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.00071 | 0.02071 | 0.02070 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.04305 | 0.32262 | 0.32260 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.00071 | 0.02949 | 0.02922 | -0.89 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.04305 | 0.32342 | 0.32356 | +0.04 | pass |
