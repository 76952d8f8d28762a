| cell | arc | slew (ns) | load (pF) | ngspice (ns) | table (ns) | error (%) | result |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.0144 | 0.00228 | 0.02851 | 0.02871 | +0.69 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.0144 | 0.06439 | 0.81763 | 0.81756 | -0.01 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.9338 | 0.00228 | 0.19368 | 0.19283 | -0.44 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.9338 | 0.06439 | 1.16381 | 1.16463 | +0.07 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.0144 | 0.00228 | 0.02682 | 0.02680 | -0.07 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.0144 | 0.06439 | 1.11464 | 1.11463 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.9338 | 0.00228 | 0.11432 | 0.11424 | -0.07 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.9338 | 0.06439 | 1.12267 | 1.13741 | +1.31 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.0144 | 0.00222 | 0.01280 | 0.01251 | -2.25 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.0144 | 0.06433 | 0.23363 | 0.23360 | -0.01 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.9338 | 0.00222 | -0.05859 | -0.05939 | -1.36 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.9338 | 0.06433 | 0.48168 | 0.47765 | -0.84 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.0144 | 0.00222 | 0.00707 | 0.00732 | +3.54 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.0144 | 0.06433 | 0.29981 | 0.29981 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.9338 | 0.00222 | 0.09101 | 0.09060 | -0.45 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.9338 | 0.06433 | 0.44766 | 0.44231 | -1.19 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.00228 | 0.03514 | 0.03506 | -0.23 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.06439 | 0.81610 | 0.81604 | -0.01 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.00228 | 0.16011 | 0.15845 | -1.04 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.06439 | 1.14612 | 1.14550 | -0.05 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.00228 | 0.02722 | 0.02726 | +0.14 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.06439 | 1.11464 | 1.11463 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.00228 | 0.12955 | 0.12801 | -1.19 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.06439 | 1.12035 | 1.13523 | +1.33 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.00222 | 0.03254 | 0.03257 | +0.08 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.06433 | 0.25421 | 0.25428 | +0.03 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.00222 | 0.19865 | 0.19677 | -0.95 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.06433 | 0.43909 | 0.43750 | -0.36 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.00222 | 0.00906 | 0.00908 | +0.24 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.06433 | 0.29981 | 0.29982 | +0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.00222 | 0.02227 | 0.02201 | -1.15 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.06433 | 0.30039 | 0.30075 | +0.12 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.00204 | 0.02855 | 0.02843 | -0.43 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.10500 | 0.02855 | 0.02843 | -0.43 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.00204 | -0.03375 | -0.03411 | -1.07 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.10500 | -0.03375 | -0.03411 | -1.07 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.00198 | 0.08881 | 0.08925 | +0.49 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.10494 | 0.08881 | 0.08925 | +0.49 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.00198 | -0.07719 | -0.07794 | -0.97 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.10494 | -0.07719 | -0.07794 | -0.97 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.0144 | 0.00072 | 0.07500 | 0.07513 | +0.18 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.0144 | 0.04726 | 0.94600 | 0.94584 | -0.02 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.9338 | 0.00072 | 0.25195 | 0.25199 | +0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.9338 | 0.04726 | 1.21591 | 1.21552 | -0.03 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.0144 | 0.00072 | 0.05749 | 0.05750 | +0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.0144 | 0.04726 | 1.24538 | 1.24537 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.9338 | 0.00072 | 0.13935 | 0.13699 | -1.69 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.9338 | 0.04726 | 1.24907 | 1.25806 | +0.72 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.0144 | 0.00072 | 0.01268 | 0.01250 | -1.41 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.0144 | 0.04726 | 0.12341 | 0.12340 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.9338 | 0.00072 | -0.01425 | -0.01459 | -2.40 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.9338 | 0.04726 | 0.31997 | 0.31740 | -0.80 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.0144 | 0.00072 | 0.00884 | 0.00911 | +2.97 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.0144 | 0.04726 | 0.14941 | 0.14942 | +0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.9338 | 0.00072 | 0.09645 | 0.09501 | -1.50 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.9338 | 0.04726 | 0.32544 | 0.31833 | -2.19 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.0144 | 0.00072 | 0.06574 | 0.06597 | +0.34 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.0144 | 0.04726 | 0.93673 | 0.93667 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.9338 | 0.00072 | 0.25929 | 0.25767 | -0.63 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.9338 | 0.04726 | 1.26297 | 1.26265 | -0.03 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.0144 | 0.00072 | 0.05748 | 0.05748 | +0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.0144 | 0.04726 | 1.24538 | 1.24537 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.9338 | 0.00072 | 0.15040 | 0.14814 | -1.50 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.9338 | 0.04726 | 1.24850 | 1.26192 | +1.08 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.0144 | 0.00072 | 0.01335 | 0.01323 | -0.94 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.0144 | 0.04726 | 0.12104 | 0.12104 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.9338 | 0.00072 | -0.03247 | -0.03283 | -1.10 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.9338 | 0.04726 | 0.31447 | 0.31185 | -0.83 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.0144 | 0.00072 | 0.00795 | 0.00824 | +3.70 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.0144 | 0.04726 | 0.14671 | 0.14671 | +0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.9338 | 0.00072 | 0.09011 | 0.08925 | -0.96 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.9338 | 0.04726 | 0.32377 | 0.31910 | -1.44 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.0144 | 0.00072 | 0.04259 | 0.04289 | +0.71 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.0144 | 0.04726 | 0.91524 | 0.91513 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.9338 | 0.00072 | 0.24375 | 0.24308 | -0.28 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.9338 | 0.04726 | 1.24420 | 1.24547 | +0.10 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.0144 | 0.00072 | 0.05559 | 0.05554 | -0.09 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.0144 | 0.04726 | 1.24538 | 1.24537 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.9338 | 0.00072 | 0.14166 | 0.14124 | -0.29 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.9338 | 0.04726 | 1.24901 | 1.26188 | +1.03 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.0144 | 0.00072 | 0.01126 | 0.01094 | -2.85 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.0144 | 0.04726 | 0.11779 | 0.11777 | -0.02 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.9338 | 0.00072 | -0.06440 | -0.06490 | -0.78 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.9338 | 0.04726 | 0.30766 | 0.30497 | -0.88 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.0144 | 0.00072 | 0.00614 | 0.00628 | +2.20 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.0144 | 0.04726 | 0.14419 | 0.14419 | +0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.9338 | 0.00072 | 0.09168 | 0.09069 | -1.09 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.9338 | 0.04726 | 0.32229 | 0.31528 | -2.17 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.0144 | 0.01310 | 0.04639 | 0.04639 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.0144 | 0.28892 | 0.50182 | 0.50150 | -0.07 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.9338 | 0.01310 | 0.08540 | 0.08510 | -0.34 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.9338 | 0.28892 | 0.54523 | 0.54475 | -0.09 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.0144 | 0.01310 | 0.01733 | 0.01733 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.0144 | 0.28892 | 0.63670 | 0.63667 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.9338 | 0.01310 | 0.03472 | 0.03442 | -0.87 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.9338 | 0.28892 | 0.63732 | 0.63743 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.0144 | 0.01263 | 0.08075 | 0.08080 | +0.06 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.0144 | 0.28844 | 0.22543 | 0.22525 | -0.08 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.9338 | 0.01263 | 0.32942 | 0.32465 | -1.45 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.9338 | 0.28844 | 0.50341 | 0.49642 | -1.39 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.0144 | 0.01263 | 0.01607 | 0.01607 | -0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.0144 | 0.28844 | 0.17165 | 0.17182 | +0.10 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.9338 | 0.01263 | 0.03739 | 0.03661 | -2.08 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.9338 | 0.28844 | 0.17989 | 0.18087 | +0.55 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.0144 | 0.01310 | 0.02861 | 0.02851 | -0.32 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.0144 | 0.28892 | 0.47456 | 0.47447 | -0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.9338 | 0.01310 | 0.11909 | 0.11862 | -0.39 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.9338 | 0.28892 | 0.80201 | 0.79360 | -1.05 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.0144 | 0.01310 | 0.01752 | 0.01756 | +0.22 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.0144 | 0.28892 | 0.63670 | 0.63670 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.9338 | 0.01310 | 0.11299 | 0.11199 | -0.88 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.9338 | 0.28892 | 0.66748 | 0.67817 | +1.60 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.0144 | 0.01263 | 0.06912 | 0.06920 | +0.11 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.0144 | 0.28844 | 0.21807 | 0.21734 | -0.34 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.9338 | 0.01263 | 0.29441 | 0.29071 | -1.26 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.9338 | 0.28844 | 0.48687 | 0.47895 | -1.63 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.0144 | 0.01263 | 0.01358 | 0.01358 | -0.04 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.0144 | 0.28844 | 0.17328 | 0.17420 | +0.53 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.9338 | 0.01263 | 0.03289 | 0.03279 | -0.32 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.9338 | 0.28844 | 0.18189 | 0.18470 | +1.54 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.0144 | 0.01274 | 0.03777 | 0.03778 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.0144 | 0.52128 | 0.03777 | 0.03778 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.9338 | 0.01274 | 0.05651 | 0.05534 | -2.07 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.9338 | 0.52128 | 0.05651 | 0.05534 | -2.07 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.0144 | 0.01227 | 0.08465 | 0.08516 | +0.60 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.0144 | 0.52081 | 0.08465 | 0.08516 | +0.60 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.9338 | 0.01227 | -0.07652 | -0.07734 | -1.07 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.9338 | 0.52081 | -0.07652 | -0.07734 | -1.07 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.0144 | 0.00384 | 0.02364 | 0.02383 | +0.80 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.0144 | 0.11172 | 0.72820 | 0.72810 | -0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.9338 | 0.00384 | 0.17936 | 0.17899 | -0.21 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.9338 | 0.11172 | 1.07427 | 1.07557 | +0.12 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.0144 | 0.00384 | 0.02101 | 0.02101 | +0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.0144 | 0.11172 | 0.98976 | 0.98976 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.9338 | 0.00384 | 0.10273 | 0.10268 | -0.05 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.9338 | 0.11172 | 1.00426 | 1.02396 | +1.96 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.0144 | 0.00372 | 0.01129 | 0.01092 | -3.21 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.0144 | 0.11160 | 0.20369 | 0.20367 | -0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.9338 | 0.00372 | -0.07166 | -0.07213 | -0.65 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.9338 | 0.11160 | 0.43748 | 0.43308 | -1.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.0144 | 0.00372 | 0.00578 | 0.00589 | +1.97 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.0144 | 0.11160 | 0.25954 | 0.25954 | +0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.9338 | 0.00372 | 0.08330 | 0.08310 | -0.24 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.9338 | 0.11160 | 0.41600 | 0.40798 | -1.93 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.0144 | 0.00384 | 0.04376 | 0.04372 | -0.08 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.0144 | 0.11172 | 0.73952 | 0.73951 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.9338 | 0.00384 | 0.03277 | 0.03243 | -1.06 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.9338 | 0.11172 | 0.73647 | 0.73627 | -0.03 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.0144 | 0.00384 | 0.02223 | 0.02225 | +0.10 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.0144 | 0.11172 | 0.98976 | 0.98976 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.9338 | 0.00384 | 0.03324 | 0.03307 | -0.50 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.9338 | 0.11172 | 0.98991 | 0.98992 | +0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.0144 | 0.00372 | 0.01124 | 0.01102 | -2.02 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.0144 | 0.11160 | 0.20230 | 0.20227 | -0.02 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.9338 | 0.00372 | -0.08730 | -0.08803 | -0.84 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.9338 | 0.11160 | 0.40574 | 0.40212 | -0.89 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.0144 | 0.00372 | 0.00619 | 0.00630 | +1.73 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.0144 | 0.11160 | 0.25954 | 0.25954 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.9338 | 0.00372 | 0.08652 | 0.08633 | -0.23 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.9338 | 0.11160 | 0.36830 | 0.36586 | -0.66 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.0144 | 0.00356 | 0.01565 | 0.01548 | -1.06 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.0144 | 0.18984 | 0.01565 | 0.01548 | -1.06 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.9338 | 0.00356 | -0.01568 | -0.01599 | -1.96 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.9338 | 0.18984 | -0.01568 | -0.01599 | -1.96 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.0144 | 0.00344 | 0.11589 | 0.11584 | -0.04 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.0144 | 0.18972 | 0.11589 | 0.11584 | -0.04 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.9338 | 0.00344 | 0.28658 | 0.28453 | -0.71 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.9338 | 0.18972 | 0.28658 | 0.28453 | -0.71 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.0144 | 0.00228 | 0.04237 | 0.04224 | -0.30 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.0144 | 0.06593 | 0.85080 | 0.85074 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.9338 | 0.00228 | 0.03302 | 0.03246 | -1.71 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.9338 | 0.06593 | 0.84174 | 0.84126 | -0.06 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.0144 | 0.00228 | 0.02702 | 0.02701 | -0.05 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.0144 | 0.06593 | 1.14220 | 1.14219 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.9338 | 0.00228 | 0.03953 | 0.03890 | -1.62 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.9338 | 0.06593 | 1.14256 | 1.14258 | +0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.0144 | 0.00222 | 0.04551 | 0.04547 | -0.09 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.0144 | 0.06587 | 0.27684 | 0.27691 | +0.03 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.9338 | 0.00222 | 0.24417 | 0.24134 | -1.16 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.9338 | 0.06587 | 0.49316 | 0.49063 | -0.51 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.0144 | 0.00222 | 0.01079 | 0.01077 | -0.19 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.0144 | 0.06587 | 0.30863 | 0.30863 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.9338 | 0.00222 | 0.02778 | 0.02731 | -1.70 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.9338 | 0.06587 | 0.31037 | 0.31082 | +0.14 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.00228 | 0.03593 | 0.03583 | -0.27 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.0144 | 0.06593 | 0.83641 | 0.83634 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.00228 | 0.16050 | 0.15876 | -1.08 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.9338 | 0.06593 | 1.16607 | 1.16544 | -0.05 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.00228 | 0.02735 | 0.02738 | +0.13 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.0144 | 0.06593 | 1.14220 | 1.14219 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.00228 | 0.12897 | 0.12744 | -1.19 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.9338 | 0.06593 | 1.14726 | 1.16197 | +1.28 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.00222 | 0.03299 | 0.03301 | +0.06 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.0144 | 0.06587 | 0.26198 | 0.26205 | +0.03 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.00222 | 0.19938 | 0.19746 | -0.96 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.9338 | 0.06587 | 0.44626 | 0.44466 | -0.36 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.00222 | 0.00938 | 0.00934 | -0.36 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.0144 | 0.06587 | 0.30863 | 0.30863 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.00222 | 0.02135 | 0.02110 | -1.20 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.9338 | 0.06587 | 0.30921 | 0.30955 | +0.11 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.00204 | 0.02649 | 0.02632 | -0.64 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.0144 | 0.10775 | 0.02649 | 0.02632 | -0.64 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.00204 | -0.03488 | -0.03525 | -1.04 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.9338 | 0.10775 | -0.03488 | -0.03525 | -1.04 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.00198 | 0.08679 | 0.08725 | +0.52 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.0144 | 0.10769 | 0.08679 | 0.08725 | +0.52 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.00198 | -0.07785 | -0.07862 | -0.99 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.9338 | 0.10769 | -0.07785 | -0.07862 | -0.99 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.0144 | 0.00074 | 0.05235 | 0.05256 | +0.40 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.0144 | 0.06027 | 0.80694 | 0.80687 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.9338 | 0.00074 | 0.25576 | 0.25504 | -0.28 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.9338 | 0.06027 | 1.15319 | 1.15394 | +0.07 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.0144 | 0.00074 | 0.04742 | 0.04741 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.0144 | 0.06027 | 1.09104 | 1.09101 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.9338 | 0.00074 | 0.14367 | 0.14287 | -0.56 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.9338 | 0.06027 | 1.09966 | 1.11534 | +1.43 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.0144 | 0.00074 | 0.03617 | 0.03642 | +0.67 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.0144 | 0.06027 | 0.79211 | 0.79204 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.9338 | 0.00074 | 0.21589 | 0.21521 | -0.32 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.9338 | 0.06027 | 1.13848 | 1.13918 | +0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.0144 | 0.00074 | 0.05607 | 0.05604 | -0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.0144 | 0.06027 | 1.09903 | 1.09903 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.9338 | 0.00074 | 0.18336 | 0.18308 | -0.15 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.9338 | 0.06027 | 1.10871 | 1.12489 | +1.46 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.0144 | 0.00074 | 0.05235 | 0.05256 | +0.40 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.0144 | 0.06027 | 0.80694 | 0.80687 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.9338 | 0.00074 | 0.25576 | 0.25504 | -0.28 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.9338 | 0.06027 | 1.15319 | 1.15394 | +0.07 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.0144 | 0.00074 | 0.04742 | 0.04741 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.0144 | 0.06027 | 1.09104 | 1.09101 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.9338 | 0.00074 | 0.14367 | 0.14287 | -0.56 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.9338 | 0.06027 | 1.09966 | 1.11534 | +1.43 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.0144 | 0.00074 | 0.01887 | 0.01889 | +0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.0144 | 0.06027 | 0.23230 | 0.23227 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.9338 | 0.00074 | -0.00584 | -0.00624 | -6.83 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.9338 | 0.06027 | 0.47976 | 0.47598 | -0.79 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.0144 | 0.00074 | 0.01281 | 0.01303 | +1.71 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.0144 | 0.06027 | 0.29392 | 0.29392 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.9338 | 0.00074 | 0.09964 | 0.09915 | -0.49 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.9338 | 0.06027 | 0.44125 | 0.43524 | -1.36 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.0144 | 0.00074 | 0.01887 | 0.01889 | +0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.0144 | 0.06027 | 0.23230 | 0.23227 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.9338 | 0.00074 | -0.00584 | -0.00624 | -6.83 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.9338 | 0.06027 | 0.47976 | 0.47598 | -0.79 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.0144 | 0.00074 | 0.01281 | 0.01303 | +1.71 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.0144 | 0.06027 | 0.29392 | 0.29392 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.9338 | 0.00074 | 0.09964 | 0.09915 | -0.49 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.9338 | 0.06027 | 0.44125 | 0.43524 | -1.36 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.0144 | 0.00074 | 0.01502 | 0.01494 | -0.58 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.0144 | 0.06027 | 0.22723 | 0.22720 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.9338 | 0.00074 | -0.03598 | -0.03635 | -1.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.9338 | 0.06027 | 0.47287 | 0.46900 | -0.82 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.0144 | 0.00074 | 0.01361 | 0.01399 | +2.78 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.0144 | 0.06027 | 0.29446 | 0.29446 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.9338 | 0.00074 | 0.12948 | 0.12917 | -0.24 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.9338 | 0.06027 | 0.44513 | 0.43936 | -1.30 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.0144 | 0.00074 | 0.05230 | 0.05251 | +0.40 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.0144 | 0.06027 | 0.80693 | 0.80686 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.9338 | 0.00074 | 0.25575 | 0.25504 | -0.28 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.9338 | 0.06027 | 1.15320 | 1.15396 | +0.07 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.0144 | 0.00074 | 0.04748 | 0.04747 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.0144 | 0.06027 | 1.09110 | 1.09107 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.9338 | 0.00074 | 0.14369 | 0.14289 | -0.56 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.9338 | 0.06027 | 1.09971 | 1.11539 | +1.43 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.0144 | 0.00074 | 0.03612 | 0.03636 | +0.66 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.0144 | 0.06027 | 0.79206 | 0.79199 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.9338 | 0.00074 | 0.21589 | 0.21521 | -0.32 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.9338 | 0.06027 | 1.13846 | 1.13917 | +0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.0144 | 0.00074 | 0.05606 | 0.05604 | -0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.0144 | 0.06027 | 1.09904 | 1.09904 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.9338 | 0.00074 | 0.18336 | 0.18309 | -0.15 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.9338 | 0.06027 | 1.10872 | 1.12489 | +1.46 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.0144 | 0.00074 | 0.05230 | 0.05251 | +0.40 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.0144 | 0.06027 | 0.80693 | 0.80686 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.9338 | 0.00074 | 0.25575 | 0.25504 | -0.28 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.9338 | 0.06027 | 1.15320 | 1.15396 | +0.07 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.0144 | 0.00074 | 0.04748 | 0.04747 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.0144 | 0.06027 | 1.09110 | 1.09107 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.9338 | 0.00074 | 0.14369 | 0.14289 | -0.56 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.9338 | 0.06027 | 1.09971 | 1.11539 | +1.43 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.0144 | 0.00074 | 0.01894 | 0.01896 | +0.11 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.0144 | 0.06027 | 0.23235 | 0.23232 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.9338 | 0.00074 | -0.00585 | -0.00625 | -6.82 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.9338 | 0.06027 | 0.47976 | 0.47598 | -0.79 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.0144 | 0.00074 | 0.01287 | 0.01307 | +1.59 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.0144 | 0.06027 | 0.29383 | 0.29382 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.9338 | 0.00074 | 0.09962 | 0.09913 | -0.49 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.9338 | 0.06027 | 0.44124 | 0.43523 | -1.36 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.0144 | 0.00074 | 0.01894 | 0.01896 | +0.11 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.0144 | 0.06027 | 0.23235 | 0.23232 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.9338 | 0.00074 | -0.00585 | -0.00625 | -6.82 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.9338 | 0.06027 | 0.47976 | 0.47598 | -0.79 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.0144 | 0.00074 | 0.01287 | 0.01307 | +1.59 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.0144 | 0.06027 | 0.29383 | 0.29382 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.9338 | 0.00074 | 0.09962 | 0.09913 | -0.49 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.9338 | 0.06027 | 0.44124 | 0.43523 | -1.36 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.0144 | 0.00074 | 0.01506 | 0.01499 | -0.52 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.0144 | 0.06027 | 0.22734 | 0.22731 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.9338 | 0.00074 | -0.03600 | -0.03637 | -1.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.9338 | 0.06027 | 0.47288 | 0.46902 | -0.82 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.0144 | 0.00074 | 0.01367 | 0.01405 | +2.76 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.0144 | 0.06027 | 0.29441 | 0.29441 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.9338 | 0.00074 | 0.12948 | 0.12916 | -0.24 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.9338 | 0.06027 | 0.44513 | 0.43936 | -1.30 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.00074 | 0.06112 | 0.06116 | +0.07 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.06027 | 0.81190 | 0.81183 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.00074 | 0.26342 | 0.26107 | -0.89 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.06027 | 1.14057 | 1.13894 | -0.14 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.00074 | 0.04740 | 0.04739 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.06027 | 1.09101 | 1.09098 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.00074 | 0.13419 | 0.13153 | -1.98 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.06027 | 1.09697 | 1.11079 | +1.26 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.00074 | 0.02040 | 0.02037 | -0.13 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.06027 | 0.23317 | 0.23315 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.00074 | 0.00184 | 0.00147 | -20.48 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.06027 | 0.44738 | 0.44448 | -0.65 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.00074 | 0.01297 | 0.01311 | +1.09 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.06027 | 0.29380 | 0.29380 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.00074 | 0.09194 | 0.09151 | -0.47 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.06027 | 0.39268 | 0.39155 | -0.29 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.00074 | 0.07160 | 0.07155 | -0.07 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0144 | 0.06027 | 0.82200 | 0.82192 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.00074 | 0.04734 | 0.04660 | -1.57 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.9338 | 0.06027 | 0.80002 | 0.79928 | -0.09 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.00074 | 0.04746 | 0.04746 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0144 | 0.06027 | 1.09107 | 1.09104 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.00074 | 0.05130 | 0.05174 | +0.86 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.9338 | 0.06027 | 1.09125 | 1.09123 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.00074 | 0.05138 | 0.05145 | +0.13 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0144 | 0.06027 | 0.26522 | 0.26528 | +0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.00074 | 0.24003 | 0.23773 | -0.96 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.9338 | 0.06027 | 0.46422 | 0.46225 | -0.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.00074 | 0.01442 | 0.01442 | +0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0144 | 0.06027 | 0.29391 | 0.29391 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.00074 | 0.02588 | 0.02564 | -0.96 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.9338 | 0.06027 | 0.29449 | 0.29480 | +0.11 | pass |
