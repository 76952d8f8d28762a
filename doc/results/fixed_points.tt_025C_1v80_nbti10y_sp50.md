| cell | arc | slew (ns) | load (pF) | ngspice (ns) | table (ns) | error (%) | result |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.0144 | 0.00228 | 0.03741 | 0.03763 | +0.59 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.0144 | 0.04777 | 0.78565 | 0.78559 | -0.01 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.9338 | 0.00228 | 0.24532 | 0.24368 | -0.67 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.9338 | 0.04777 | 1.18634 | 1.18672 | +0.03 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.0144 | 0.00228 | 0.03313 | 0.03311 | -0.08 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.0144 | 0.04777 | 1.04069 | 1.04069 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.9338 | 0.00228 | 0.13082 | 0.12952 | -0.99 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.9338 | 0.04777 | 1.04366 | 1.05655 | +1.23 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.0144 | 0.00219 | 0.01741 | 0.01745 | +0.22 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.0144 | 0.04769 | 0.26251 | 0.26248 | -0.01 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.9338 | 0.00219 | -0.00147 | -0.00186 | -26.25 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.9338 | 0.04769 | 0.56771 | 0.56382 | -0.68 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.0144 | 0.00219 | 0.00997 | 0.01023 | +2.62 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.0144 | 0.04769 | 0.33574 | 0.33574 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.9338 | 0.00219 | 0.09882 | 0.09789 | -0.95 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.9338 | 0.04769 | 0.45838 | 0.45803 | -0.08 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.00228 | 0.04383 | 0.04380 | -0.06 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.04777 | 0.78321 | 0.78320 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.00228 | 0.26315 | 0.26056 | -0.99 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.04777 | 1.16516 | 1.16463 | -0.05 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.00228 | 0.03340 | 0.03341 | +0.04 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.04777 | 1.04069 | 1.04069 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.00228 | 0.12497 | 0.12367 | -1.04 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.04777 | 1.04416 | 1.05682 | +1.21 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.00219 | 0.04567 | 0.04573 | +0.13 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.04769 | 0.29119 | 0.29129 | +0.04 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.00219 | 0.26576 | 0.26192 | -1.44 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.04769 | 0.52907 | 0.52515 | -0.74 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.00219 | 0.01272 | 0.01271 | -0.04 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.04769 | 0.33575 | 0.33575 | +0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.00219 | 0.02701 | 0.02651 | -1.88 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.04769 | 0.33667 | 0.33695 | +0.08 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.00206 | 0.04300 | 0.04275 | -0.58 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.07573 | 0.04300 | 0.04275 | -0.58 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.00206 | 0.03275 | 0.03195 | -2.43 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.07573 | 0.03275 | 0.03195 | -2.43 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.00198 | 0.11035 | 0.11082 | +0.43 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.07565 | 0.11035 | 0.11082 | +0.43 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.00198 | -0.11271 | -0.11342 | -0.62 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.07565 | -0.11271 | -0.11342 | -0.62 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.0144 | 0.00069 | 0.10038 | 0.10066 | +0.27 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.0144 | 0.03343 | 0.91717 | 0.91707 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.9338 | 0.00069 | 0.35332 | 0.34663 | -1.89 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.9338 | 0.03343 | 1.24179 | 1.24132 | -0.04 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.0144 | 0.00069 | 0.07227 | 0.07227 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.0144 | 0.03343 | 1.15627 | 1.15625 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.9338 | 0.00069 | 0.13784 | 0.13807 | +0.17 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.9338 | 0.03343 | 1.15838 | 1.16689 | +0.73 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.0144 | 0.00069 | 0.01689 | 0.01693 | +0.22 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.0144 | 0.03343 | 0.12825 | 0.12812 | -0.10 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.9338 | 0.00069 | 0.06557 | 0.06510 | -0.71 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.9338 | 0.03343 | 0.39091 | 0.38277 | -2.08 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.0144 | 0.00069 | 0.01191 | 0.01224 | +2.83 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.0144 | 0.03343 | 0.15252 | 0.15255 | +0.02 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.9338 | 0.00069 | 0.10503 | 0.10445 | -0.55 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.9338 | 0.03343 | 0.31493 | 0.30947 | -1.73 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.0144 | 0.00069 | 0.08921 | 0.08953 | +0.36 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.0144 | 0.03343 | 0.90597 | 0.90593 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.9338 | 0.00069 | 0.33613 | 0.33107 | -1.51 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.9338 | 0.03343 | 1.26689 | 1.26664 | -0.02 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.0144 | 0.00069 | 0.07227 | 0.07226 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.0144 | 0.03343 | 1.15627 | 1.15625 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.9338 | 0.00069 | 0.16704 | 0.16413 | -1.74 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.9338 | 0.03343 | 1.15799 | 1.16925 | +0.97 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.0144 | 0.00069 | 0.01777 | 0.01779 | +0.09 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.0144 | 0.03343 | 0.12520 | 0.12516 | -0.03 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.9338 | 0.00069 | 0.04304 | 0.04258 | -1.09 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.9338 | 0.03343 | 0.38378 | 0.37531 | -2.21 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.0144 | 0.00069 | 0.01059 | 0.01080 | +2.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.0144 | 0.03343 | 0.14903 | 0.14903 | +0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.9338 | 0.00069 | 0.10048 | 0.09862 | -1.86 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.9338 | 0.03343 | 0.31352 | 0.30742 | -1.94 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.0144 | 0.00069 | 0.05879 | 0.05917 | +0.64 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.0144 | 0.03343 | 0.87741 | 0.87732 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.9338 | 0.00069 | 0.30299 | 0.30155 | -0.48 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.9338 | 0.03343 | 1.24848 | 1.24904 | +0.05 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.0144 | 0.00069 | 0.07102 | 0.07097 | -0.07 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.0144 | 0.03343 | 1.15627 | 1.15625 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.9338 | 0.00069 | 0.17031 | 0.16910 | -0.71 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.9338 | 0.03343 | 1.15736 | 1.16722 | +0.85 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.0144 | 0.00069 | 0.01472 | 0.01466 | -0.43 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.0144 | 0.03343 | 0.12070 | 0.12067 | -0.02 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.9338 | 0.00069 | 0.00121 | 0.00057 | -52.43 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.9338 | 0.03343 | 0.37456 | 0.36556 | -2.40 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.0144 | 0.00069 | 0.00760 | 0.00795 | +4.54 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.0144 | 0.03343 | 0.14574 | 0.14574 | +0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.9338 | 0.00069 | 0.10157 | 0.10098 | -0.58 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.9338 | 0.03343 | 0.31239 | 0.30699 | -1.73 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.0144 | 0.01324 | 0.06504 | 0.06503 | -0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.0144 | 0.22338 | 0.52117 | 0.52078 | -0.07 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.9338 | 0.01324 | 0.19250 | 0.19097 | -0.79 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.9338 | 0.22338 | 0.65194 | 0.65010 | -0.28 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.0144 | 0.01324 | 0.02197 | 0.02197 | +0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.0144 | 0.22338 | 0.62443 | 0.62438 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.9338 | 0.01324 | 0.03963 | 0.03916 | -1.20 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.9338 | 0.22338 | 0.62529 | 0.62532 | +0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.0144 | 0.01259 | 0.10031 | 0.10033 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.0144 | 0.22273 | 0.26541 | 0.26513 | -0.11 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.9338 | 0.01259 | 0.44515 | 0.43690 | -1.85 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.9338 | 0.22273 | 0.63604 | 0.62623 | -1.54 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.0144 | 0.01259 | 0.01894 | 0.01893 | -0.06 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.0144 | 0.22273 | 0.19992 | 0.20077 | +0.42 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.9338 | 0.01259 | 0.03904 | 0.03887 | -0.43 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.9338 | 0.22273 | 0.20584 | 0.20850 | +1.30 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.0144 | 0.01324 | 0.03739 | 0.03736 | -0.10 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.0144 | 0.22338 | 0.48145 | 0.48140 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.9338 | 0.01324 | 0.22240 | 0.22046 | -0.87 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.9338 | 0.22338 | 0.86136 | 0.85538 | -0.69 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.0144 | 0.01324 | 0.02214 | 0.02213 | -0.04 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.0144 | 0.22338 | 0.62443 | 0.62437 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.9338 | 0.01324 | 0.10427 | 0.10411 | -0.15 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.9338 | 0.22338 | 0.64731 | 0.66033 | +2.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.0144 | 0.01259 | 0.08927 | 0.08932 | +0.05 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.0144 | 0.22273 | 0.25682 | 0.25604 | -0.30 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.9338 | 0.01259 | 0.41069 | 0.40321 | -1.82 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.9338 | 0.22273 | 0.61391 | 0.60339 | -1.71 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.0144 | 0.01259 | 0.01586 | 0.01586 | -0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.0144 | 0.22273 | 0.20204 | 0.20292 | +0.44 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.9338 | 0.01259 | 0.03438 | 0.03377 | -1.76 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.9338 | 0.22273 | 0.20837 | 0.21070 | +1.12 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.0144 | 0.01290 | 0.05337 | 0.05335 | -0.04 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.0144 | 0.39327 | 0.05337 | 0.05335 | -0.04 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.9338 | 0.01290 | 0.14809 | 0.14680 | -0.87 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.9338 | 0.39327 | 0.14809 | 0.14680 | -0.87 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.0144 | 0.01225 | 0.10541 | 0.10592 | +0.48 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.0144 | 0.39262 | 0.10541 | 0.10592 | +0.48 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.9338 | 0.01225 | -0.11417 | -0.11496 | -0.69 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.9338 | 0.39262 | -0.11417 | -0.11496 | -0.69 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.0144 | 0.00386 | 0.03112 | 0.03137 | +0.80 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.0144 | 0.08378 | 0.71418 | 0.71408 | -0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.9338 | 0.00386 | 0.22301 | 0.22229 | -0.32 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.9338 | 0.08378 | 1.11270 | 1.11314 | +0.04 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.0144 | 0.00386 | 0.02628 | 0.02626 | -0.06 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.0144 | 0.08378 | 0.94192 | 0.94191 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.9338 | 0.00386 | 0.11440 | 0.11387 | -0.47 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.9338 | 0.08378 | 0.94860 | 0.96368 | +1.59 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.0144 | 0.00370 | 0.01533 | 0.01530 | -0.19 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.0144 | 0.08362 | 0.23140 | 0.23137 | -0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.9338 | 0.00370 | -0.01915 | -0.01981 | -3.44 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.9338 | 0.08362 | 0.52529 | 0.52096 | -0.82 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.0144 | 0.00370 | 0.00772 | 0.00811 | +5.14 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.0144 | 0.08362 | 0.29363 | 0.29363 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.9338 | 0.00370 | 0.08779 | 0.08734 | -0.51 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.9338 | 0.08362 | 0.42776 | 0.42395 | -0.89 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.0144 | 0.00386 | 0.05970 | 0.05970 | +0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.0144 | 0.08378 | 0.73272 | 0.73274 | +0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.9338 | 0.00386 | 0.12437 | 0.12324 | -0.91 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.9338 | 0.08378 | 0.80344 | 0.80241 | -0.13 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.0144 | 0.00386 | 0.02764 | 0.02765 | +0.05 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.0144 | 0.08378 | 0.94192 | 0.94191 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.9338 | 0.00386 | 0.03614 | 0.03605 | -0.26 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.9338 | 0.08378 | 0.94219 | 0.94215 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.0144 | 0.00370 | 0.01570 | 0.01550 | -1.24 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.0144 | 0.08362 | 0.22955 | 0.22946 | -0.04 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.9338 | 0.00370 | -0.01115 | -0.01195 | -7.22 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.9338 | 0.08362 | 0.47769 | 0.47485 | -0.59 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.0144 | 0.00370 | 0.00806 | 0.00827 | +2.62 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.0144 | 0.08362 | 0.29363 | 0.29363 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.9338 | 0.00370 | 0.09306 | 0.09231 | -0.80 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.9338 | 0.08362 | 0.38327 | 0.38456 | +0.34 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.0144 | 0.00360 | 0.02539 | 0.02569 | +1.16 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.0144 | 0.13861 | 0.02539 | 0.02569 | +1.16 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.9338 | 0.00360 | -0.04255 | -0.04296 | -0.96 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.9338 | 0.13861 | -0.04255 | -0.04296 | -0.96 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.0144 | 0.00344 | 0.14405 | 0.14384 | -0.14 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.0144 | 0.13845 | 0.14405 | 0.14384 | -0.14 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.9338 | 0.00344 | 0.37111 | 0.36686 | -1.15 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.9338 | 0.13845 | 0.37111 | 0.36686 | -1.15 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.0144 | 0.00228 | 0.05808 | 0.05796 | -0.20 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.0144 | 0.04883 | 0.82386 | 0.82381 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.9338 | 0.00228 | 0.12294 | 0.12154 | -1.14 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.9338 | 0.04883 | 0.88919 | 0.88790 | -0.14 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.0144 | 0.00228 | 0.03352 | 0.03351 | -0.02 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.0144 | 0.04883 | 1.06497 | 1.06496 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.9338 | 0.00228 | 0.04364 | 0.04346 | -0.41 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.9338 | 0.04883 | 1.06552 | 1.06550 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.0144 | 0.00220 | 0.06418 | 0.06414 | -0.07 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.0144 | 0.04874 | 0.32124 | 0.32129 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.9338 | 0.00220 | 0.33512 | 0.32908 | -1.80 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.9338 | 0.04874 | 0.61008 | 0.60400 | -1.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.0144 | 0.00220 | 0.01496 | 0.01493 | -0.18 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.0144 | 0.04874 | 0.34532 | 0.34532 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.9338 | 0.00220 | 0.03444 | 0.03354 | -2.60 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.9338 | 0.04874 | 0.34761 | 0.34779 | +0.05 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.00228 | 0.04537 | 0.04534 | -0.07 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.04883 | 0.80205 | 0.80203 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.00228 | 0.26350 | 0.26089 | -0.99 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.04883 | 1.18310 | 1.18259 | -0.04 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.00228 | 0.03370 | 0.03372 | +0.05 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.04883 | 1.06497 | 1.06496 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.00228 | 0.12407 | 0.12283 | -1.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.04883 | 1.06796 | 1.08045 | +1.17 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.00220 | 0.04665 | 0.04669 | +0.10 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.04874 | 0.30032 | 0.30042 | +0.03 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.00220 | 0.26668 | 0.26281 | -1.45 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.04874 | 0.53712 | 0.53319 | -0.73 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.00220 | 0.01356 | 0.01352 | -0.34 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.04874 | 0.34532 | 0.34532 | +0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.00220 | 0.02609 | 0.02562 | -1.80 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.04874 | 0.34624 | 0.34650 | +0.08 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.00206 | 0.04024 | 0.04005 | -0.47 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.07756 | 0.04024 | 0.04005 | -0.47 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.00206 | 0.03117 | 0.03035 | -2.64 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.07756 | 0.03117 | 0.03035 | -2.64 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.00198 | 0.10768 | 0.10819 | +0.47 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.07748 | 0.10768 | 0.10819 | +0.47 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.00198 | -0.11368 | -0.11441 | -0.64 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.07748 | -0.11368 | -0.11441 | -0.64 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.0144 | 0.00071 | 0.06877 | 0.06893 | +0.23 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.0144 | 0.04305 | 0.76295 | 0.76288 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.9338 | 0.00071 | 0.33694 | 0.33545 | -0.44 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.9338 | 0.04305 | 1.16366 | 1.16399 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.0144 | 0.00071 | 0.05890 | 0.05889 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.0144 | 0.04305 | 0.99771 | 0.99768 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.9338 | 0.00071 | 0.16664 | 0.16547 | -0.70 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.9338 | 0.04305 | 1.00156 | 1.01380 | +1.22 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.0144 | 0.00071 | 0.04784 | 0.04810 | +0.53 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.0144 | 0.04305 | 0.74319 | 0.74313 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.9338 | 0.00071 | 0.27872 | 0.27731 | -0.50 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.9338 | 0.04305 | 1.14391 | 1.14421 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.0144 | 0.00071 | 0.06920 | 0.06918 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.0144 | 0.04305 | 1.00782 | 1.00783 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.9338 | 0.00071 | 0.21322 | 0.21221 | -0.47 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.9338 | 0.04305 | 1.01274 | 1.02591 | +1.30 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.0144 | 0.00071 | 0.06877 | 0.06893 | +0.23 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.0144 | 0.04305 | 0.76295 | 0.76288 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.9338 | 0.00071 | 0.33694 | 0.33545 | -0.44 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.9338 | 0.04305 | 1.16366 | 1.16399 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.0144 | 0.00071 | 0.05890 | 0.05889 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.0144 | 0.04305 | 0.99771 | 0.99768 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.9338 | 0.00071 | 0.16664 | 0.16547 | -0.70 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.9338 | 0.04305 | 1.00156 | 1.01380 | +1.22 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.0144 | 0.00071 | 0.02707 | 0.02704 | -0.09 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.0144 | 0.04305 | 0.25717 | 0.25709 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.9338 | 0.00071 | 0.07116 | 0.07062 | -0.76 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.9338 | 0.04305 | 0.56065 | 0.54792 | -2.27 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.0144 | 0.00071 | 0.01918 | 0.01914 | -0.23 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.0144 | 0.04305 | 0.32226 | 0.32225 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.9338 | 0.00071 | 0.11257 | 0.11187 | -0.62 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.9338 | 0.04305 | 0.44577 | 0.44423 | -0.35 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.0144 | 0.00071 | 0.02707 | 0.02704 | -0.09 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.0144 | 0.04305 | 0.25717 | 0.25709 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.9338 | 0.00071 | 0.07116 | 0.07062 | -0.76 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.9338 | 0.04305 | 0.56065 | 0.54792 | -2.27 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.0144 | 0.00071 | 0.01918 | 0.01914 | -0.23 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.0144 | 0.04305 | 0.32226 | 0.32225 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.9338 | 0.00071 | 0.11257 | 0.11187 | -0.62 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.9338 | 0.04305 | 0.44577 | 0.44423 | -0.35 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.0144 | 0.00071 | 0.02088 | 0.02089 | +0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.0144 | 0.04305 | 0.24910 | 0.24906 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.9338 | 0.00071 | 0.02489 | 0.02421 | -2.73 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.9338 | 0.04305 | 0.55001 | 0.53668 | -2.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.0144 | 0.00071 | 0.02068 | 0.02078 | +0.46 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.0144 | 0.04305 | 0.32367 | 0.32367 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.9338 | 0.00071 | 0.14898 | 0.14839 | -0.39 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.9338 | 0.04305 | 0.45201 | 0.45074 | -0.28 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.0144 | 0.00071 | 0.06870 | 0.06885 | +0.22 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.0144 | 0.04305 | 0.76294 | 0.76286 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.9338 | 0.00071 | 0.33695 | 0.33545 | -0.44 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.9338 | 0.04305 | 1.16369 | 1.16402 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.0144 | 0.00071 | 0.05903 | 0.05903 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.0144 | 0.04305 | 0.99784 | 0.99780 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.9338 | 0.00071 | 0.16668 | 0.16551 | -0.70 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.9338 | 0.04305 | 1.00168 | 1.01390 | +1.22 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.0144 | 0.00071 | 0.04772 | 0.04797 | +0.52 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.0144 | 0.04305 | 0.74308 | 0.74302 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.9338 | 0.00071 | 0.27872 | 0.27731 | -0.50 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.9338 | 0.04305 | 1.14387 | 1.14417 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.0144 | 0.00071 | 0.06923 | 0.06921 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.0144 | 0.04305 | 1.00785 | 1.00786 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.9338 | 0.00071 | 0.21322 | 0.21221 | -0.47 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.9338 | 0.04305 | 1.01276 | 1.02593 | +1.30 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.0144 | 0.00071 | 0.06870 | 0.06885 | +0.22 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.0144 | 0.04305 | 0.76294 | 0.76286 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.9338 | 0.00071 | 0.33695 | 0.33545 | -0.44 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.9338 | 0.04305 | 1.16369 | 1.16402 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.0144 | 0.00071 | 0.05903 | 0.05903 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.0144 | 0.04305 | 0.99784 | 0.99780 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.9338 | 0.00071 | 0.16668 | 0.16551 | -0.70 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.9338 | 0.04305 | 1.00168 | 1.01390 | +1.22 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.0144 | 0.00071 | 0.02720 | 0.02718 | -0.08 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.0144 | 0.04305 | 0.25726 | 0.25718 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.9338 | 0.00071 | 0.07115 | 0.07061 | -0.76 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.9338 | 0.04305 | 0.56066 | 0.54793 | -2.27 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.0144 | 0.00071 | 0.01922 | 0.01917 | -0.22 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.0144 | 0.04305 | 0.32213 | 0.32212 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.9338 | 0.00071 | 0.11255 | 0.11185 | -0.62 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.9338 | 0.04305 | 0.44575 | 0.44420 | -0.35 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.0144 | 0.00071 | 0.02720 | 0.02718 | -0.08 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.0144 | 0.04305 | 0.25726 | 0.25718 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.9338 | 0.00071 | 0.07115 | 0.07061 | -0.76 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.9338 | 0.04305 | 0.56066 | 0.54793 | -2.27 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.0144 | 0.00071 | 0.01922 | 0.01917 | -0.22 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.0144 | 0.04305 | 0.32213 | 0.32212 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.9338 | 0.00071 | 0.11255 | 0.11185 | -0.62 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.9338 | 0.04305 | 0.44575 | 0.44420 | -0.35 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.0144 | 0.00071 | 0.02098 | 0.02099 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.0144 | 0.04305 | 0.24926 | 0.24922 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.9338 | 0.00071 | 0.02490 | 0.02422 | -2.73 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.9338 | 0.04305 | 0.55004 | 0.53672 | -2.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.0144 | 0.00071 | 0.02076 | 0.02085 | +0.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.0144 | 0.04305 | 0.32360 | 0.32360 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.9338 | 0.00071 | 0.14897 | 0.14838 | -0.39 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.9338 | 0.04305 | 0.45201 | 0.45074 | -0.28 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.00071 | 0.07875 | 0.07883 | +0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.04305 | 0.76889 | 0.76890 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.00071 | 0.35106 | 0.34504 | -1.71 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.04305 | 1.14765 | 1.14662 | -0.09 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.00071 | 0.05899 | 0.05898 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.04305 | 0.99740 | 0.99737 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.00071 | 0.14524 | 0.14291 | -1.60 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.04305 | 1.00171 | 1.01385 | +1.21 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.00071 | 0.02957 | 0.02949 | -0.28 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.04305 | 0.25879 | 0.25869 | -0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.00071 | 0.08204 | 0.08150 | -0.66 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.04305 | 0.51315 | 0.50511 | -1.57 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.00071 | 0.01923 | 0.01922 | -0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.04305 | 0.32205 | 0.32205 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.00071 | 0.10145 | 0.09976 | -1.67 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.04305 | 0.40225 | 0.40461 | +0.59 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.00071 | 0.09449 | 0.09439 | -0.11 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.04305 | 0.78429 | 0.78428 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.00071 | 0.13381 | 0.13291 | -0.67 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.04305 | 0.82686 | 0.82583 | -0.12 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.00071 | 0.05887 | 0.05887 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.04305 | 0.99751 | 0.99748 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.00071 | 0.06088 | 0.06120 | +0.52 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.04305 | 0.99813 | 0.99806 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.00071 | 0.06720 | 0.06727 | +0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.04305 | 0.29733 | 0.29737 | +0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.00071 | 0.32838 | 0.32330 | -1.55 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.04305 | 0.56583 | 0.56088 | -0.87 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.00071 | 0.02042 | 0.02043 | +0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.04305 | 0.32222 | 0.32221 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.00071 | 0.02935 | 0.02907 | -0.95 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.04305 | 0.32304 | 0.32318 | +0.04 | pass |
