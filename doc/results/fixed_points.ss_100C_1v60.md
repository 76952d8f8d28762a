| cell | arc | slew (ns) | load (pF) | ngspice (ns) | table (ns) | error (%) | result |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.0161 | 0.00242 | 0.05302 | 0.05332 | +0.56 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.0161 | 0.09298 | 2.04383 | 2.04380 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 2.8498 | 0.00242 | 0.51471 | 0.51080 | -0.76 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 2.8498 | 0.09298 | 3.31002 | 3.31111 | +0.03 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.0161 | 0.00242 | 0.04637 | 0.04634 | -0.07 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.0161 | 0.09298 | 2.71690 | 2.71690 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 2.8498 | 0.00242 | 0.30686 | 0.30400 | -0.93 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 2.8498 | 0.09298 | 2.74259 | 2.79551 | +1.93 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.0161 | 0.00231 | 0.02735 | 0.02744 | +0.33 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.0161 | 0.09287 | 0.83253 | 0.83247 | -0.01 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 2.8498 | 0.00231 | 0.04702 | 0.04616 | -1.82 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 2.8498 | 0.09287 | 1.92004 | 1.90484 | -0.79 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.0161 | 0.00231 | 0.01734 | 0.01736 | +0.08 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.0161 | 0.09287 | 1.09248 | 1.09247 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 2.8498 | 0.00231 | 0.26066 | 0.25824 | -0.93 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 2.8498 | 0.09287 | 1.40478 | 1.42184 | +1.21 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.0161 | 0.00242 | 0.06034 | 0.06031 | -0.05 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.0161 | 0.09298 | 2.04181 | 2.04181 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 2.8498 | 0.00242 | 0.48547 | 0.47893 | -1.35 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 2.8498 | 0.09298 | 3.19327 | 3.19151 | -0.06 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.0161 | 0.00242 | 0.04663 | 0.04665 | +0.05 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.0161 | 0.09298 | 2.71690 | 2.71690 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 2.8498 | 0.00242 | 0.33755 | 0.33628 | -0.38 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 2.8498 | 0.09298 | 2.74402 | 2.78375 | +1.45 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.0161 | 0.00231 | 0.06772 | 0.06785 | +0.19 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.0161 | 0.09287 | 0.87250 | 0.87270 | +0.02 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 2.8498 | 0.00231 | 0.54211 | 0.53837 | -0.69 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 2.8498 | 0.09287 | 1.39535 | 1.39210 | -0.23 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.0161 | 0.00231 | 0.02059 | 0.02058 | -0.06 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.0161 | 0.09287 | 1.09248 | 1.09247 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 2.8498 | 0.00231 | 0.05415 | 0.05372 | -0.78 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 2.8498 | 0.09287 | 1.09399 | 1.09419 | +0.02 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.0161 | 0.00216 | 0.06926 | 0.06873 | -0.77 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.0161 | 0.15654 | 0.06926 | 0.06873 | -0.77 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 2.8498 | 0.00216 | 0.17063 | 0.16986 | -0.45 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 2.8498 | 0.15654 | 0.17063 | 0.16986 | -0.45 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.0161 | 0.00204 | 0.15288 | 0.15365 | +0.50 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.0161 | 0.15643 | 0.15288 | 0.15365 | +0.50 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 2.8498 | 0.00204 | -0.43417 | -0.43661 | -0.56 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 2.8498 | 0.15643 | -0.43417 | -0.43661 | -0.56 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.0161 | 0.00074 | 0.14490 | 0.14532 | +0.29 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.0161 | 0.06431 | 2.30867 | 2.30860 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 2.8498 | 0.00074 | 0.70699 | 0.70231 | -0.66 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 2.8498 | 0.06431 | 3.27048 | 3.26667 | -0.12 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.0161 | 0.00074 | 0.10152 | 0.10151 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.0161 | 0.06431 | 2.95785 | 2.95783 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 2.8498 | 0.00074 | 0.33076 | 0.32617 | -1.39 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 2.8498 | 0.06431 | 2.98066 | 3.02732 | +1.57 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.0161 | 0.00074 | 0.02537 | 0.02539 | +0.08 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.0161 | 0.06431 | 0.34607 | 0.34606 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 2.8498 | 0.00074 | 0.22436 | 0.22264 | -0.76 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 2.8498 | 0.06431 | 1.31159 | 1.30133 | -0.78 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.0161 | 0.00074 | 0.01980 | 0.01986 | +0.31 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.0161 | 0.06431 | 0.43631 | 0.43635 | +0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 2.8498 | 0.00074 | 0.26811 | 0.26693 | -0.44 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 2.8498 | 0.06431 | 0.91411 | 0.89649 | -1.93 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.0161 | 0.00074 | 0.12937 | 0.12988 | +0.40 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.0161 | 0.06431 | 2.29311 | 2.29314 | +0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 2.8498 | 0.00074 | 0.68377 | 0.68146 | -0.34 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 2.8498 | 0.06431 | 3.38692 | 3.38612 | -0.02 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.0161 | 0.00074 | 0.10151 | 0.10151 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.0161 | 0.06431 | 2.95785 | 2.95783 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 2.8498 | 0.00074 | 0.39223 | 0.38786 | -1.11 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 2.8498 | 0.06431 | 2.97761 | 3.01241 | +1.17 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.0161 | 0.00074 | 0.02646 | 0.02643 | -0.09 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.0161 | 0.06431 | 0.34035 | 0.34034 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 2.8498 | 0.00074 | 0.16122 | 0.15947 | -1.08 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 2.8498 | 0.06431 | 1.29898 | 1.28854 | -0.80 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.0161 | 0.00074 | 0.01699 | 0.01696 | -0.18 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.0161 | 0.06431 | 0.43128 | 0.43127 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 2.8498 | 0.00074 | 0.26504 | 0.26371 | -0.50 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 2.8498 | 0.06431 | 0.91304 | 0.89558 | -1.91 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.0161 | 0.00074 | 0.08618 | 0.08678 | +0.70 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.0161 | 0.06431 | 2.25208 | 2.25206 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 2.8498 | 0.00074 | 0.64628 | 0.64364 | -0.41 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 2.8498 | 0.06431 | 3.42538 | 3.42697 | +0.05 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.0161 | 0.00074 | 0.10043 | 0.10035 | -0.08 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.0161 | 0.06431 | 2.95785 | 2.95783 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 2.8498 | 0.00074 | 0.38152 | 0.37936 | -0.57 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 2.8498 | 0.06431 | 2.97783 | 3.02153 | +1.47 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.0161 | 0.00074 | 0.02139 | 0.02141 | +0.07 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.0161 | 0.06431 | 0.33299 | 0.33294 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 2.8498 | 0.00074 | 0.05322 | 0.05291 | -0.59 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 2.8498 | 0.06431 | 1.28377 | 1.27544 | -0.65 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.0161 | 0.00074 | 0.01209 | 0.01226 | +1.42 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.0161 | 0.06431 | 0.42596 | 0.42596 | +0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 2.8498 | 0.00074 | 0.27479 | 0.27371 | -0.39 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 2.8498 | 0.06431 | 0.91164 | 0.89546 | -1.77 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.0161 | 0.01407 | 0.09628 | 0.09625 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.0161 | 0.45256 | 1.35950 | 1.35922 | -0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 2.8498 | 0.01407 | 0.47809 | 0.47631 | -0.37 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 2.8498 | 0.45256 | 1.77234 | 1.77024 | -0.12 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.0161 | 0.01407 | 0.03122 | 0.03122 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.0161 | 0.45256 | 1.70638 | 1.70631 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 2.8498 | 0.01407 | 0.08155 | 0.08082 | -0.90 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 2.8498 | 0.45256 | 1.70838 | 1.70876 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.0161 | 0.01316 | 0.13948 | 0.13948 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.0161 | 0.45166 | 0.65551 | 0.65536 | -0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 2.8498 | 0.01316 | 0.98953 | 0.98294 | -0.67 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 2.8498 | 0.45166 | 1.58216 | 1.57509 | -0.45 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.0161 | 0.01316 | 0.02565 | 0.02563 | -0.08 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.0161 | 0.45166 | 0.66812 | 0.66815 | +0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 2.8498 | 0.01316 | 0.08341 | 0.08278 | -0.75 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 2.8498 | 0.45166 | 0.67540 | 0.68069 | +0.78 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.0161 | 0.01407 | 0.05227 | 0.05221 | -0.11 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.0161 | 0.45256 | 1.29943 | 1.29939 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 2.8498 | 0.01407 | 0.37385 | 0.37130 | -0.68 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 2.8498 | 0.45256 | 2.45094 | 2.44681 | -0.17 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.0161 | 0.01407 | 0.03113 | 0.03112 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.0161 | 0.45256 | 1.70638 | 1.70637 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 2.8498 | 0.01407 | 0.29645 | 0.29643 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 2.8498 | 0.45256 | 1.80307 | 1.81522 | +0.67 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.0161 | 0.01316 | 0.12725 | 0.12728 | +0.03 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.0161 | 0.45166 | 0.64501 | 0.64483 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 2.8498 | 0.01316 | 0.91017 | 0.90426 | -0.65 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 2.8498 | 0.45166 | 1.53231 | 1.52349 | -0.58 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.0161 | 0.01316 | 0.02173 | 0.02171 | -0.10 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.0161 | 0.45166 | 0.66854 | 0.66936 | +0.12 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 2.8498 | 0.01316 | 0.06864 | 0.06821 | -0.64 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 2.8498 | 0.45166 | 0.67613 | 0.68235 | +0.92 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.0161 | 0.01366 | 0.08109 | 0.08094 | -0.19 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.0161 | 0.84706 | 0.08109 | 0.08094 | -0.19 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 2.8498 | 0.01366 | 0.36918 | 0.36775 | -0.39 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 2.8498 | 0.84706 | 0.36918 | 0.36775 | -0.39 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.0161 | 0.01275 | 0.14509 | 0.14604 | +0.66 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.0161 | 0.84615 | 0.14509 | 0.14604 | +0.66 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 2.8498 | 0.01275 | -0.44140 | -0.44406 | -0.60 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 2.8498 | 0.84615 | -0.44140 | -0.44406 | -0.60 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.0161 | 0.00410 | 0.04385 | 0.04431 | +1.05 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.0161 | 0.16205 | 1.84778 | 1.84770 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 2.8498 | 0.00410 | 0.46335 | 0.46105 | -0.50 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 2.8498 | 0.16205 | 3.10671 | 3.10681 | +0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.0161 | 0.00410 | 0.03666 | 0.03666 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.0161 | 0.16205 | 2.44918 | 2.44918 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 2.8498 | 0.00410 | 0.27074 | 0.27006 | -0.25 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 2.8498 | 0.16205 | 2.49267 | 2.50901 | +0.66 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.0161 | 0.00388 | 0.02372 | 0.02388 | +0.65 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.0161 | 0.16182 | 0.72718 | 0.72713 | -0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 2.8498 | 0.00388 | 0.00291 | 0.00265 | -8.79 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 2.8498 | 0.16182 | 1.78606 | 1.77172 | -0.80 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.0161 | 0.00388 | 0.01326 | 0.01333 | +0.51 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.0161 | 0.16182 | 0.95054 | 0.95054 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 2.8498 | 0.00388 | 0.23358 | 0.23229 | -0.55 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 2.8498 | 0.16182 | 1.30565 | 1.30937 | +0.28 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.0161 | 0.00410 | 0.09072 | 0.09071 | -0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.0161 | 0.16205 | 1.88373 | 1.88377 | +0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 2.8498 | 0.00410 | 0.39361 | 0.38912 | -1.14 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 2.8498 | 0.16205 | 2.21690 | 2.21290 | -0.18 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.0161 | 0.00410 | 0.03879 | 0.03881 | +0.05 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.0161 | 0.16205 | 2.44918 | 2.44917 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 2.8498 | 0.00410 | 0.06801 | 0.06706 | -1.40 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 2.8498 | 0.16205 | 2.44975 | 2.44974 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.0161 | 0.00388 | 0.02404 | 0.02389 | -0.61 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.0161 | 0.16182 | 0.72393 | 0.72378 | -0.02 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 2.8498 | 0.00388 | -0.01870 | -0.01895 | -1.29 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 2.8498 | 0.16182 | 1.62252 | 1.61438 | -0.50 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.0161 | 0.00388 | 0.01342 | 0.01356 | +1.03 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.0161 | 0.16182 | 0.95054 | 0.95054 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 2.8498 | 0.00388 | 0.25987 | 0.25895 | -0.36 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 2.8498 | 0.16182 | 1.19010 | 1.20266 | +1.06 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.0161 | 0.00379 | 0.04439 | 0.04497 | +1.31 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.0161 | 0.28406 | 0.04439 | 0.04497 | +1.31 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 2.8498 | 0.00379 | -0.31639 | -0.31736 | -0.31 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 2.8498 | 0.28406 | -0.31639 | -0.31736 | -0.31 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.0161 | 0.00356 | 0.19487 | 0.19416 | -0.36 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.0161 | 0.28383 | 0.19487 | 0.19416 | -0.36 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 2.8498 | 0.00356 | 0.70612 | 0.68866 | -2.47 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 2.8498 | 0.28383 | 0.70612 | 0.68866 | -2.47 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.0161 | 0.00243 | 0.08752 | 0.08731 | -0.24 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.0161 | 0.09423 | 2.10751 | 2.10750 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 2.8498 | 0.00243 | 0.39558 | 0.39308 | -0.63 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 2.8498 | 0.09423 | 2.42973 | 2.42794 | -0.07 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.0161 | 0.00243 | 0.04712 | 0.04712 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.0161 | 0.09423 | 2.75552 | 2.75551 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 2.8498 | 0.00243 | 0.08718 | 0.08624 | -1.08 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 2.8498 | 0.09423 | 2.75674 | 2.75689 | +0.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.0161 | 0.00231 | 0.09412 | 0.09394 | -0.18 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.0161 | 0.09412 | 0.91816 | 0.91823 | +0.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 2.8498 | 0.00231 | 0.70868 | 0.70312 | -0.78 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 2.8498 | 0.09412 | 1.58319 | 1.57839 | -0.30 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.0161 | 0.00231 | 0.02365 | 0.02359 | -0.24 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.0161 | 0.09412 | 1.11027 | 1.11025 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 2.8498 | 0.00231 | 0.07511 | 0.07416 | -1.27 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 2.8498 | 0.09412 | 1.11454 | 1.11464 | +0.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.0161 | 0.00243 | 0.06321 | 0.06315 | -0.08 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.0161 | 0.09423 | 2.07243 | 2.07242 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 2.8498 | 0.00243 | 0.48592 | 0.47943 | -1.34 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 2.8498 | 0.09423 | 3.22203 | 3.22031 | -0.05 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.0161 | 0.00243 | 0.04726 | 0.04729 | +0.06 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.0161 | 0.09423 | 2.75552 | 2.75551 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 2.8498 | 0.00243 | 0.33583 | 0.33452 | -0.39 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 2.8498 | 0.09423 | 2.78118 | 2.82089 | +1.43 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.0161 | 0.00231 | 0.06993 | 0.07001 | +0.11 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.0161 | 0.09412 | 0.88896 | 0.88915 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 2.8498 | 0.00231 | 0.54350 | 0.53976 | -0.69 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 2.8498 | 0.09412 | 1.40968 | 1.40641 | -0.23 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.0161 | 0.00231 | 0.02249 | 0.02238 | -0.47 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.0161 | 0.09412 | 1.11027 | 1.11025 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 2.8498 | 0.00231 | 0.05286 | 0.05241 | -0.84 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 2.8498 | 0.09412 | 1.11178 | 1.11195 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.0161 | 0.00216 | 0.06582 | 0.06550 | -0.48 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.0161 | 0.15883 | 0.06582 | 0.06550 | -0.48 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 2.8498 | 0.00216 | 0.16883 | 0.16805 | -0.46 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 2.8498 | 0.15883 | 0.16883 | 0.16805 | -0.46 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.0161 | 0.00204 | 0.14871 | 0.14962 | +0.61 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.0161 | 0.15872 | 0.14871 | 0.14962 | +0.61 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 2.8498 | 0.00204 | -0.43517 | -0.43768 | -0.58 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 2.8498 | 0.15872 | -0.43517 | -0.43768 | -0.58 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.0161 | 0.00076 | 0.09433 | 0.09446 | +0.14 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.0161 | 0.08463 | 1.93675 | 1.93668 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 2.8498 | 0.00076 | 0.71212 | 0.70985 | -0.32 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 2.8498 | 0.08463 | 3.20312 | 3.20413 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.0161 | 0.00076 | 0.07996 | 0.07995 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.0161 | 0.08463 | 2.55587 | 2.55578 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 2.8498 | 0.00076 | 0.37512 | 0.37307 | -0.55 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 2.8498 | 0.08463 | 2.58985 | 2.64026 | +1.95 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.0161 | 0.00076 | 0.06811 | 0.06842 | +0.46 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.0161 | 0.08463 | 1.91101 | 1.91097 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 2.8498 | 0.00076 | 0.59241 | 0.58969 | -0.46 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 2.8498 | 0.08463 | 3.17743 | 3.17846 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.0161 | 0.00076 | 0.09793 | 0.09790 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.0161 | 0.08463 | 2.57241 | 2.57245 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 2.8498 | 0.00076 | 0.49332 | 0.49222 | -0.22 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 2.8498 | 0.08463 | 2.60910 | 2.66121 | +2.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.0161 | 0.00076 | 0.09433 | 0.09446 | +0.14 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.0161 | 0.08463 | 1.93675 | 1.93668 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 2.8498 | 0.00076 | 0.71212 | 0.70985 | -0.32 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 2.8498 | 0.08463 | 3.20312 | 3.20413 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.0161 | 0.00076 | 0.07996 | 0.07995 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.0161 | 0.08463 | 2.55587 | 2.55578 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 2.8498 | 0.00076 | 0.37512 | 0.37307 | -0.55 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 2.8498 | 0.08463 | 2.58985 | 2.64026 | +1.95 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.0161 | 0.00076 | 0.04448 | 0.04442 | -0.13 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.0161 | 0.08463 | 0.79352 | 0.79344 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 2.8498 | 0.00076 | 0.22352 | 0.22160 | -0.86 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 2.8498 | 0.08463 | 1.87158 | 1.85696 | -0.78 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.0161 | 0.00076 | 0.03290 | 0.03288 | -0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.0161 | 0.08463 | 1.02941 | 1.02936 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 2.8498 | 0.00076 | 0.29220 | 0.29105 | -0.39 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 2.8498 | 0.08463 | 1.35576 | 1.36572 | +0.73 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.0161 | 0.00076 | 0.04448 | 0.04442 | -0.13 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.0161 | 0.08463 | 0.79352 | 0.79344 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 2.8498 | 0.00076 | 0.22352 | 0.22160 | -0.86 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 2.8498 | 0.08463 | 1.87158 | 1.85696 | -0.78 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.0161 | 0.00076 | 0.03290 | 0.03288 | -0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.0161 | 0.08463 | 1.02941 | 1.02936 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 2.8498 | 0.00076 | 0.29220 | 0.29105 | -0.39 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 2.8498 | 0.08463 | 1.35576 | 1.36572 | +0.73 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.0161 | 0.00076 | 0.03332 | 0.03335 | +0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.0161 | 0.08463 | 0.77910 | 0.77904 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 2.8498 | 0.00076 | 0.10881 | 0.10821 | -0.55 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 2.8498 | 0.08463 | 1.85359 | 1.84158 | -0.65 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.0161 | 0.00076 | 0.03563 | 0.03562 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.0161 | 0.08463 | 1.03101 | 1.03102 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 2.8498 | 0.00076 | 0.38078 | 0.37840 | -0.62 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 2.8498 | 0.08463 | 1.36505 | 1.37604 | +0.81 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.0161 | 0.00076 | 0.09419 | 0.09431 | +0.12 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.0161 | 0.08463 | 1.93672 | 1.93663 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 2.8498 | 0.00076 | 0.71209 | 0.70982 | -0.32 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 2.8498 | 0.08463 | 3.20317 | 3.20417 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.0161 | 0.00076 | 0.08017 | 0.08016 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.0161 | 0.08463 | 2.55608 | 2.55600 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 2.8498 | 0.00076 | 0.37516 | 0.37311 | -0.55 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 2.8498 | 0.08463 | 2.59003 | 2.64042 | +1.95 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.0161 | 0.00076 | 0.06789 | 0.06819 | +0.45 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.0161 | 0.08463 | 1.91081 | 1.91075 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 2.8498 | 0.00076 | 0.59240 | 0.58968 | -0.46 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 2.8498 | 0.08463 | 3.17736 | 3.17839 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.0161 | 0.00076 | 0.09799 | 0.09796 | -0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.0161 | 0.08463 | 2.57248 | 2.57251 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 2.8498 | 0.00076 | 0.49331 | 0.49221 | -0.22 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 2.8498 | 0.08463 | 2.60914 | 2.66124 | +2.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.0161 | 0.00076 | 0.09419 | 0.09431 | +0.12 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.0161 | 0.08463 | 1.93672 | 1.93663 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 2.8498 | 0.00076 | 0.71209 | 0.70982 | -0.32 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 2.8498 | 0.08463 | 3.20317 | 3.20417 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.0161 | 0.00076 | 0.08017 | 0.08016 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.0161 | 0.08463 | 2.55608 | 2.55600 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 2.8498 | 0.00076 | 0.37516 | 0.37311 | -0.55 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 2.8498 | 0.08463 | 2.59003 | 2.64042 | +1.95 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.0161 | 0.00076 | 0.04472 | 0.04467 | -0.11 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.0161 | 0.08463 | 0.79365 | 0.79359 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 2.8498 | 0.00076 | 0.22353 | 0.22161 | -0.86 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 2.8498 | 0.08463 | 1.87159 | 1.85698 | -0.78 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.0161 | 0.00076 | 0.03288 | 0.03286 | -0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.0161 | 0.08463 | 1.02920 | 1.02915 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 2.8498 | 0.00076 | 0.29217 | 0.29103 | -0.39 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 2.8498 | 0.08463 | 1.35570 | 1.36566 | +0.73 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.0161 | 0.00076 | 0.04472 | 0.04467 | -0.11 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.0161 | 0.08463 | 0.79365 | 0.79359 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 2.8498 | 0.00076 | 0.22353 | 0.22161 | -0.86 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 2.8498 | 0.08463 | 1.87159 | 1.85698 | -0.78 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.0161 | 0.00076 | 0.03288 | 0.03286 | -0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.0161 | 0.08463 | 1.02920 | 1.02915 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 2.8498 | 0.00076 | 0.29217 | 0.29103 | -0.39 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 2.8498 | 0.08463 | 1.35570 | 1.36566 | +0.73 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.0161 | 0.00076 | 0.03353 | 0.03358 | +0.12 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.0161 | 0.08463 | 0.77937 | 0.77932 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 2.8498 | 0.00076 | 0.10881 | 0.10822 | -0.55 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 2.8498 | 0.08463 | 1.85366 | 1.84165 | -0.65 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.0161 | 0.00076 | 0.03570 | 0.03569 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.0161 | 0.08463 | 1.03090 | 1.03091 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 2.8498 | 0.00076 | 0.38079 | 0.37841 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 2.8498 | 0.08463 | 1.36504 | 1.37603 | +0.81 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0161 | 0.00076 | 0.10817 | 0.10827 | +0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0161 | 0.08463 | 1.94524 | 1.94536 | +0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 2.8498 | 0.00076 | 0.72805 | 0.72597 | -0.29 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 2.8498 | 0.08463 | 3.09422 | 3.09225 | -0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0161 | 0.00076 | 0.07999 | 0.07998 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0161 | 0.08463 | 2.55481 | 2.55475 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 2.8498 | 0.00076 | 0.34747 | 0.34347 | -1.15 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 2.8498 | 0.08463 | 2.58859 | 2.62589 | +1.44 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0161 | 0.00076 | 0.04864 | 0.04852 | -0.25 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0161 | 0.08463 | 0.79612 | 0.79600 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 2.8498 | 0.00076 | 0.25602 | 0.25413 | -0.74 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 2.8498 | 0.08463 | 1.70874 | 1.67608 | -1.91 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0161 | 0.00076 | 0.03288 | 0.03287 | -0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0161 | 0.08463 | 1.02896 | 1.02893 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 2.8498 | 0.00076 | 0.25992 | 0.25750 | -0.93 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 2.8498 | 0.08463 | 1.24677 | 1.25668 | +0.79 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0161 | 0.00076 | 0.13319 | 0.13285 | -0.26 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0161 | 0.08463 | 1.96960 | 1.96937 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 2.8498 | 0.00076 | 0.30345 | 0.29992 | -1.16 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 2.8498 | 0.08463 | 2.14928 | 2.14591 | -0.16 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0161 | 0.00076 | 0.07977 | 0.07968 | -0.11 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0161 | 0.08463 | 2.55483 | 2.55475 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 2.8498 | 0.00076 | 0.09131 | 0.09189 | +0.64 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 2.8498 | 0.08463 | 2.55675 | 2.55667 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0161 | 0.00076 | 0.09974 | 0.09980 | +0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0161 | 0.08463 | 0.84822 | 0.84821 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 2.8498 | 0.00076 | 0.70483 | 0.68673 | -2.57 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 2.8498 | 0.08463 | 1.47385 | 1.45640 | -1.18 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0161 | 0.00076 | 0.03418 | 0.03416 | -0.05 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0161 | 0.08463 | 1.02922 | 1.02915 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 2.8498 | 0.00076 | 0.05664 | 0.05561 | -1.82 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 2.8498 | 0.08463 | 1.03081 | 1.03097 | +0.02 | pass |
