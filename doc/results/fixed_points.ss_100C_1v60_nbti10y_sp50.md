| cell | arc | slew (ns) | load (pF) | ngspice (ns) | table (ns) | error (%) | result |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.0161 | 0.00238 | 0.05765 | 0.05797 | +0.55 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 0.0161 | 0.09294 | 2.24285 | 2.24282 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 2.8498 | 0.00238 | 0.60356 | 0.59905 | -0.75 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_rise | 2.8498 | 0.09294 | 3.55750 | 3.55842 | +0.03 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.0161 | 0.00238 | 0.04944 | 0.04941 | -0.06 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 0.0161 | 0.09294 | 2.95547 | 2.95547 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 2.8498 | 0.00238 | 0.32399 | 0.32066 | -1.03 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational rise_transition | 2.8498 | 0.09294 | 2.96371 | 3.00896 | +1.53 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.0161 | 0.00227 | 0.02724 | 0.02732 | +0.29 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 0.0161 | 0.09282 | 0.83214 | 0.83209 | -0.01 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 2.8498 | 0.00227 | 0.02161 | 0.02120 | -1.92 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational cell_fall | 2.8498 | 0.09282 | 1.91926 | 1.90684 | -0.65 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.0161 | 0.00227 | 0.01733 | 0.01734 | +0.07 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 0.0161 | 0.09282 | 1.09248 | 1.09248 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 2.8498 | 0.00227 | 0.26900 | 0.26660 | -0.89 | pass |
| sky130_fd_sc_hd__einvn_1 | A combinational fall_transition | 2.8498 | 0.09282 | 1.40539 | 1.42246 | +1.21 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.0161 | 0.00238 | 0.06489 | 0.06487 | -0.04 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 0.0161 | 0.09294 | 2.23991 | 2.23991 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 2.8498 | 0.00238 | 0.62332 | 0.61677 | -1.05 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_rise | 2.8498 | 0.09294 | 3.46413 | 3.46308 | -0.03 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.0161 | 0.00238 | 0.04968 | 0.04970 | +0.04 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 0.0161 | 0.09294 | 2.95547 | 2.95547 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 2.8498 | 0.00238 | 0.32859 | 0.32716 | -0.44 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable rise_transition | 2.8498 | 0.09294 | 2.96712 | 3.00275 | +1.20 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.0161 | 0.00227 | 0.07079 | 0.07092 | +0.19 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 0.0161 | 0.09282 | 0.87579 | 0.87601 | +0.02 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 2.8498 | 0.00227 | 0.64366 | 0.63936 | -0.67 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable cell_fall | 2.8498 | 0.09282 | 1.50045 | 1.49661 | -0.26 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.0161 | 0.00227 | 0.02079 | 0.02078 | -0.07 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 0.0161 | 0.09282 | 1.09248 | 1.09248 | -0.00 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 2.8498 | 0.00227 | 0.05623 | 0.05576 | -0.83 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_enable fall_transition | 2.8498 | 0.09282 | 1.09401 | 1.09421 | +0.02 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.0161 | 0.00212 | 0.06948 | 0.06901 | -0.67 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 0.0161 | 0.15650 | 0.06948 | 0.06901 | -0.67 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 2.8498 | 0.00212 | 0.15056 | 0.14968 | -0.58 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_rise | 2.8498 | 0.15650 | 0.15056 | 0.14968 | -0.58 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.0161 | 0.00200 | 0.15842 | 0.15915 | +0.46 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 0.0161 | 0.15639 | 0.15842 | 0.15915 | +0.46 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 2.8498 | 0.00200 | -0.53834 | -0.54088 | -0.47 | pass |
| sky130_fd_sc_hd__einvn_1 | TE_B three_state_disable cell_fall | 2.8498 | 0.15639 | -0.53834 | -0.54088 | -0.47 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.0161 | 0.00074 | 0.15584 | 0.15630 | +0.30 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 0.0161 | 0.06431 | 2.51273 | 2.51266 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 2.8498 | 0.00074 | 0.83859 | 0.83187 | -0.80 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_rise | 2.8498 | 0.06431 | 3.55859 | 3.55641 | -0.06 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.0161 | 0.00074 | 0.10763 | 0.10762 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 0.0161 | 0.06431 | 3.19431 | 3.19429 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 2.8498 | 0.00074 | 0.32316 | 0.32210 | -0.33 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational rise_transition | 2.8498 | 0.06431 | 3.20487 | 3.24780 | +1.34 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.0161 | 0.00074 | 0.02495 | 0.02497 | +0.08 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 0.0161 | 0.06431 | 0.34546 | 0.34545 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 2.8498 | 0.00074 | 0.20753 | 0.20566 | -0.90 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational cell_fall | 2.8498 | 0.06431 | 1.30975 | 1.29941 | -0.79 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.0161 | 0.00074 | 0.01929 | 0.01936 | +0.36 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 0.0161 | 0.06431 | 0.43569 | 0.43574 | +0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 2.8498 | 0.00074 | 0.26857 | 0.26738 | -0.45 | pass |
| sky130_fd_sc_hd__nor3_1 | A combinational fall_transition | 2.8498 | 0.06431 | 0.91396 | 0.89644 | -1.92 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.0161 | 0.00074 | 0.13949 | 0.14006 | +0.40 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 0.0161 | 0.06431 | 2.49635 | 2.49639 | +0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 2.8498 | 0.00074 | 0.78883 | 0.78435 | -0.57 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_rise | 2.8498 | 0.06431 | 3.65182 | 3.64984 | -0.05 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.0161 | 0.00074 | 0.10763 | 0.10762 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 0.0161 | 0.06431 | 3.19431 | 3.19429 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 2.8498 | 0.00074 | 0.39693 | 0.39253 | -1.11 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational rise_transition | 2.8498 | 0.06431 | 3.20228 | 3.23291 | +0.96 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.0161 | 0.00074 | 0.02609 | 0.02607 | -0.08 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 0.0161 | 0.06431 | 0.33995 | 0.33994 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 2.8498 | 0.00074 | 0.14522 | 0.14331 | -1.31 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational cell_fall | 2.8498 | 0.06431 | 1.29769 | 1.28719 | -0.81 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.0161 | 0.00074 | 0.01673 | 0.01670 | -0.18 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 0.0161 | 0.06431 | 0.43095 | 0.43094 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 2.8498 | 0.00074 | 0.26799 | 0.26661 | -0.51 | pass |
| sky130_fd_sc_hd__nor3_1 | B combinational fall_transition | 2.8498 | 0.06431 | 0.91329 | 0.89596 | -1.90 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.0161 | 0.00074 | 0.09368 | 0.09433 | +0.69 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 0.0161 | 0.06431 | 2.45282 | 2.45279 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 2.8498 | 0.00074 | 0.72457 | 0.72158 | -0.41 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_rise | 2.8498 | 0.06431 | 3.66424 | 3.66562 | +0.04 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.0161 | 0.00074 | 0.10666 | 0.10658 | -0.07 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 0.0161 | 0.06431 | 3.19431 | 3.19429 | -0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 2.8498 | 0.00074 | 0.39986 | 0.39744 | -0.61 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational rise_transition | 2.8498 | 0.06431 | 3.20097 | 3.23843 | +1.17 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.0161 | 0.00074 | 0.02131 | 0.02132 | +0.05 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 0.0161 | 0.06431 | 0.33281 | 0.33277 | -0.01 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 2.8498 | 0.00074 | 0.03771 | 0.03738 | -0.90 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational cell_fall | 2.8498 | 0.06431 | 1.28302 | 1.27466 | -0.65 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.0161 | 0.00074 | 0.01209 | 0.01227 | +1.51 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 0.0161 | 0.06431 | 0.42596 | 0.42596 | +0.00 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 2.8498 | 0.00074 | 0.28141 | 0.28028 | -0.40 | pass |
| sky130_fd_sc_hd__nor3_1 | C combinational fall_transition | 2.8498 | 0.06431 | 0.91234 | 0.89629 | -1.76 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.0161 | 0.01374 | 0.09969 | 0.09965 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 0.0161 | 0.45224 | 1.48589 | 1.48559 | -0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 2.8498 | 0.01374 | 0.48149 | 0.47957 | -0.40 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_rise | 2.8498 | 0.45224 | 1.89397 | 1.89163 | -0.12 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.0161 | 0.01374 | 0.03258 | 0.03258 | -0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 0.0161 | 0.45224 | 1.85582 | 1.85576 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 2.8498 | 0.01374 | 0.08283 | 0.08073 | -2.53 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational rise_transition | 2.8498 | 0.45224 | 1.85772 | 1.85811 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.0161 | 0.01282 | 0.14788 | 0.14788 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 0.0161 | 0.45132 | 0.66546 | 0.66532 | -0.02 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 2.8498 | 0.01282 | 1.10358 | 1.09642 | -0.65 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational cell_fall | 2.8498 | 0.45132 | 1.69917 | 1.69162 | -0.44 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.0161 | 0.01282 | 0.02692 | 0.02689 | -0.09 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 0.0161 | 0.45132 | 0.66846 | 0.66856 | +0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 2.8498 | 0.01282 | 0.08580 | 0.08518 | -0.72 | pass |
| sky130_fd_sc_hd__ebufn_8 | A combinational fall_transition | 2.8498 | 0.45132 | 0.67564 | 0.68109 | +0.81 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.0161 | 0.01374 | 0.05579 | 0.05573 | -0.09 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 0.0161 | 0.45224 | 1.42445 | 1.42443 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 2.8498 | 0.01374 | 0.51172 | 0.50918 | -0.50 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_rise | 2.8498 | 0.45224 | 2.64872 | 2.64756 | -0.04 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.0161 | 0.01374 | 0.03272 | 0.03271 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 0.0161 | 0.45224 | 1.85582 | 1.85581 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 2.8498 | 0.01374 | 0.28424 | 0.28422 | -0.01 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable rise_transition | 2.8498 | 0.45224 | 1.92354 | 1.93566 | +0.63 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.0161 | 0.01282 | 0.13550 | 0.13554 | +0.03 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 0.0161 | 0.45132 | 0.65582 | 0.65561 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 2.8498 | 0.01282 | 1.02681 | 1.02024 | -0.64 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable cell_fall | 2.8498 | 0.45132 | 1.65269 | 1.64321 | -0.57 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.0161 | 0.01282 | 0.02259 | 0.02257 | -0.08 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 0.0161 | 0.45132 | 0.66898 | 0.66994 | +0.14 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 2.8498 | 0.01282 | 0.07016 | 0.06962 | -0.77 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_enable fall_transition | 2.8498 | 0.45132 | 0.67675 | 0.68327 | +0.96 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.0161 | 0.01334 | 0.08104 | 0.08092 | -0.14 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 0.0161 | 0.84674 | 0.08104 | 0.08092 | -0.14 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 2.8498 | 0.01334 | 0.35999 | 0.35846 | -0.43 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_rise | 2.8498 | 0.84674 | 0.35999 | 0.35846 | -0.43 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.0161 | 0.01241 | 0.15095 | 0.15186 | +0.60 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 0.0161 | 0.84581 | 0.15095 | 0.15186 | +0.60 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 2.8498 | 0.01241 | -0.54503 | -0.54779 | -0.51 | pass |
| sky130_fd_sc_hd__ebufn_8 | TE_B three_state_disable cell_fall | 2.8498 | 0.84581 | -0.54503 | -0.54779 | -0.51 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.0161 | 0.00402 | 0.04758 | 0.04807 | +1.03 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 0.0161 | 0.16197 | 2.02801 | 2.02792 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 2.8498 | 0.00402 | 0.54702 | 0.54436 | -0.48 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_rise | 2.8498 | 0.16197 | 3.33529 | 3.33657 | +0.04 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.0161 | 0.00402 | 0.03891 | 0.03889 | -0.05 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 0.0161 | 0.16197 | 2.66442 | 2.66442 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 2.8498 | 0.00402 | 0.28592 | 0.28401 | -0.67 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational rise_transition | 2.8498 | 0.16197 | 2.68438 | 2.69888 | +0.54 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.0161 | 0.00379 | 0.02364 | 0.02378 | +0.60 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 0.0161 | 0.16174 | 0.72681 | 0.72676 | -0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 2.8498 | 0.00379 | -0.02529 | -0.02558 | -1.14 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational cell_fall | 2.8498 | 0.16174 | 1.78518 | 1.77078 | -0.81 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.0161 | 0.00379 | 0.01326 | 0.01333 | +0.50 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 0.0161 | 0.16174 | 0.95054 | 0.95054 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 2.8498 | 0.00379 | 0.24117 | 0.23976 | -0.59 | pass |
| sky130_fd_sc_hd__einvp_2 | A combinational fall_transition | 2.8498 | 0.16174 | 1.30639 | 1.31014 | +0.29 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.0161 | 0.00402 | 0.09491 | 0.09489 | -0.01 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 0.0161 | 0.16197 | 2.06323 | 2.06326 | +0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 2.8498 | 0.00402 | 0.39229 | 0.39049 | -0.46 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_rise | 2.8498 | 0.16197 | 2.38770 | 2.38619 | -0.06 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.0161 | 0.00402 | 0.04085 | 0.04087 | +0.05 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 0.0161 | 0.16197 | 2.66442 | 2.66441 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 2.8498 | 0.00402 | 0.06799 | 0.06722 | -1.14 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable rise_transition | 2.8498 | 0.16197 | 2.66500 | 2.66495 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.0161 | 0.00379 | 0.02403 | 0.02389 | -0.62 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 0.0161 | 0.16174 | 0.72392 | 0.72378 | -0.02 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 2.8498 | 0.00379 | -0.01877 | -0.01901 | -1.29 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable cell_fall | 2.8498 | 0.16174 | 1.62251 | 1.61438 | -0.50 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.0161 | 0.00379 | 0.01342 | 0.01355 | +1.03 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 0.0161 | 0.16174 | 0.95054 | 0.95054 | -0.00 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 2.8498 | 0.00379 | 0.25991 | 0.25898 | -0.36 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_enable fall_transition | 2.8498 | 0.16174 | 1.19010 | 1.20266 | +1.06 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.0161 | 0.00371 | 0.04436 | 0.04494 | +1.31 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 0.0161 | 0.28398 | 0.04436 | 0.04494 | +1.31 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 2.8498 | 0.00371 | -0.31639 | -0.31737 | -0.31 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_rise | 2.8498 | 0.28398 | -0.31639 | -0.31737 | -0.31 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.0161 | 0.00348 | 0.20237 | 0.20162 | -0.37 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 0.0161 | 0.28375 | 0.20237 | 0.20162 | -0.37 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 2.8498 | 0.00348 | 0.80396 | 0.78462 | -2.41 | pass |
| sky130_fd_sc_hd__einvp_2 | TE three_state_disable cell_fall | 2.8498 | 0.28375 | 0.80396 | 0.78462 | -2.41 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.0161 | 0.00239 | 0.09223 | 0.09199 | -0.27 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 0.0161 | 0.09419 | 2.30931 | 2.30929 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 2.8498 | 0.00239 | 0.39353 | 0.39086 | -0.68 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_rise | 2.8498 | 0.09419 | 2.62203 | 2.62013 | -0.07 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.0161 | 0.00239 | 0.05027 | 0.05026 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 0.0161 | 0.09419 | 2.99741 | 2.99740 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 2.8498 | 0.00239 | 0.08888 | 0.08706 | -2.05 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational rise_transition | 2.8498 | 0.09419 | 2.99855 | 2.99865 | +0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.0161 | 0.00227 | 0.09863 | 0.09845 | -0.17 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 0.0161 | 0.09407 | 0.92296 | 0.92303 | +0.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 2.8498 | 0.00227 | 0.81841 | 0.81215 | -0.77 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational cell_fall | 2.8498 | 0.09407 | 1.69520 | 1.68975 | -0.32 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.0161 | 0.00227 | 0.02405 | 0.02400 | -0.21 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 0.0161 | 0.09407 | 1.11041 | 1.11039 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 2.8498 | 0.00227 | 0.07735 | 0.07639 | -1.24 | pass |
| sky130_fd_sc_hd__ebufn_1 | A combinational fall_transition | 2.8498 | 0.09407 | 1.11462 | 1.11470 | +0.01 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.0161 | 0.00239 | 0.06780 | 0.06776 | -0.07 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 0.0161 | 0.09419 | 2.27322 | 2.27321 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 2.8498 | 0.00239 | 0.62384 | 0.61723 | -1.06 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_rise | 2.8498 | 0.09419 | 3.49563 | 3.49453 | -0.03 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.0161 | 0.00239 | 0.05037 | 0.05040 | +0.06 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 0.0161 | 0.09419 | 2.99741 | 2.99740 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 2.8498 | 0.00239 | 0.32690 | 0.32544 | -0.45 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable rise_transition | 2.8498 | 0.09419 | 3.00806 | 3.04344 | +1.18 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.0161 | 0.00227 | 0.07302 | 0.07311 | +0.12 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 0.0161 | 0.09407 | 0.89249 | 0.89270 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 2.8498 | 0.00227 | 0.64513 | 0.64082 | -0.67 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable cell_fall | 2.8498 | 0.09407 | 1.51492 | 1.51105 | -0.26 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.0161 | 0.00227 | 0.02272 | 0.02261 | -0.50 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 0.0161 | 0.09407 | 1.11041 | 1.11039 | -0.00 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 2.8498 | 0.00227 | 0.05486 | 0.05436 | -0.90 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_enable fall_transition | 2.8498 | 0.09407 | 1.11193 | 1.11210 | +0.02 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.0161 | 0.00212 | 0.06585 | 0.06559 | -0.40 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 0.0161 | 0.15879 | 0.06585 | 0.06559 | -0.40 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 2.8498 | 0.00212 | 0.14874 | 0.14636 | -1.60 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_rise | 2.8498 | 0.15879 | 0.14874 | 0.14636 | -1.60 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.0161 | 0.00200 | 0.15437 | 0.15524 | +0.56 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 0.0161 | 0.15867 | 0.15437 | 0.15524 | +0.56 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 2.8498 | 0.00200 | -0.53936 | -0.54197 | -0.49 | pass |
| sky130_fd_sc_hd__ebufn_1 | TE_B three_state_disable cell_fall | 2.8498 | 0.15867 | -0.53936 | -0.54197 | -0.49 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.0161 | 0.00076 | 0.10312 | 0.10326 | +0.14 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 0.0161 | 0.08463 | 2.12533 | 2.12525 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 2.8498 | 0.00076 | 0.81626 | 0.81369 | -0.32 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_rise | 2.8498 | 0.08463 | 3.44008 | 3.44095 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.0161 | 0.00076 | 0.08609 | 0.08608 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 0.0161 | 0.08463 | 2.78043 | 2.78033 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 2.8498 | 0.00076 | 0.39245 | 0.38920 | -0.83 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational rise_transition | 2.8498 | 0.08463 | 2.79386 | 2.84226 | +1.73 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.0161 | 0.00076 | 0.07392 | 0.07427 | +0.46 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 0.0161 | 0.08463 | 2.09650 | 2.09645 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 2.8498 | 0.00076 | 0.68570 | 0.68254 | -0.46 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_rise | 2.8498 | 0.08463 | 3.41128 | 3.41223 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.0161 | 0.00076 | 0.10179 | 0.10174 | -0.05 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 0.0161 | 0.08463 | 2.79606 | 2.79610 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 2.8498 | 0.00076 | 0.51113 | 0.50988 | -0.25 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S rise_transition | 2.8498 | 0.08463 | 2.81130 | 2.85829 | +1.67 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.0161 | 0.00076 | 0.10312 | 0.10326 | +0.14 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 0.0161 | 0.08463 | 2.12533 | 2.12525 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 2.8498 | 0.00076 | 0.81626 | 0.81369 | -0.32 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_rise | 2.8498 | 0.08463 | 3.44008 | 3.44095 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.0161 | 0.00076 | 0.08609 | 0.08608 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 0.0161 | 0.08463 | 2.78043 | 2.78033 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 2.8498 | 0.00076 | 0.39245 | 0.38920 | -0.83 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S rise_transition | 2.8498 | 0.08463 | 2.79386 | 2.84226 | +1.73 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.0161 | 0.00076 | 0.04363 | 0.04358 | -0.13 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 0.0161 | 0.08463 | 0.79259 | 0.79252 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 2.8498 | 0.00076 | 0.20276 | 0.20153 | -0.61 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational cell_fall | 2.8498 | 0.08463 | 1.87010 | 1.85835 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.0161 | 0.00076 | 0.03228 | 0.03226 | -0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 0.0161 | 0.08463 | 1.02869 | 1.02864 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 2.8498 | 0.00076 | 0.29443 | 0.29321 | -0.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational fall_transition | 2.8498 | 0.08463 | 1.35569 | 1.36572 | +0.74 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.0161 | 0.00076 | 0.04363 | 0.04358 | -0.13 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 0.0161 | 0.08463 | 0.79259 | 0.79252 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 2.8498 | 0.00076 | 0.20276 | 0.20153 | -0.61 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S cell_fall | 2.8498 | 0.08463 | 1.87010 | 1.85835 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.0161 | 0.00076 | 0.03228 | 0.03226 | -0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 0.0161 | 0.08463 | 1.02869 | 1.02864 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 2.8498 | 0.00076 | 0.29443 | 0.29321 | -0.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when !A1&!S fall_transition | 2.8498 | 0.08463 | 1.35569 | 1.36572 | +0.74 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.0161 | 0.00076 | 0.03315 | 0.03318 | +0.11 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 0.0161 | 0.08463 | 0.77871 | 0.77866 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 2.8498 | 0.00076 | 0.08703 | 0.08668 | -0.41 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S cell_fall | 2.8498 | 0.08463 | 1.85276 | 1.84071 | -0.65 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.0161 | 0.00076 | 0.03562 | 0.03561 | -0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 0.0161 | 0.08463 | 1.03102 | 1.03102 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 2.8498 | 0.00076 | 0.39201 | 0.38952 | -0.64 | pass |
| sky130_fd_sc_hd__mux2i_1 | A0 combinational when A1&!S fall_transition | 2.8498 | 0.08463 | 1.36573 | 1.37697 | +0.82 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.0161 | 0.00076 | 0.10299 | 0.10311 | +0.12 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 0.0161 | 0.08463 | 2.12531 | 2.12521 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 2.8498 | 0.00076 | 0.81628 | 0.81371 | -0.32 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_rise | 2.8498 | 0.08463 | 3.44015 | 3.44101 | +0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.0161 | 0.00076 | 0.08632 | 0.08630 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 0.0161 | 0.08463 | 2.78066 | 2.78057 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 2.8498 | 0.00076 | 0.39250 | 0.38925 | -0.83 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational rise_transition | 2.8498 | 0.08463 | 2.79407 | 2.84245 | +1.73 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.0161 | 0.00076 | 0.07369 | 0.07402 | +0.44 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 0.0161 | 0.08463 | 2.09628 | 2.09622 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 2.8498 | 0.00076 | 0.68569 | 0.68254 | -0.46 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_rise | 2.8498 | 0.08463 | 3.41120 | 3.41215 | +0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.0161 | 0.00076 | 0.10187 | 0.10182 | -0.05 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 0.0161 | 0.08463 | 2.79614 | 2.79617 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 2.8498 | 0.00076 | 0.51112 | 0.50986 | -0.25 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S rise_transition | 2.8498 | 0.08463 | 2.81136 | 2.85833 | +1.67 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.0161 | 0.00076 | 0.10299 | 0.10311 | +0.12 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 0.0161 | 0.08463 | 2.12531 | 2.12521 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 2.8498 | 0.00076 | 0.81628 | 0.81371 | -0.32 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_rise | 2.8498 | 0.08463 | 3.44015 | 3.44101 | +0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.0161 | 0.00076 | 0.08632 | 0.08630 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 0.0161 | 0.08463 | 2.78066 | 2.78057 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 2.8498 | 0.00076 | 0.39250 | 0.38925 | -0.83 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S rise_transition | 2.8498 | 0.08463 | 2.79407 | 2.84245 | +1.73 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.0161 | 0.00076 | 0.04388 | 0.04383 | -0.12 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 0.0161 | 0.08463 | 0.79274 | 0.79268 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 2.8498 | 0.00076 | 0.20275 | 0.20152 | -0.61 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational cell_fall | 2.8498 | 0.08463 | 1.87012 | 1.85837 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.0161 | 0.00076 | 0.03227 | 0.03225 | -0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 0.0161 | 0.08463 | 1.02847 | 1.02843 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 2.8498 | 0.00076 | 0.29441 | 0.29319 | -0.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational fall_transition | 2.8498 | 0.08463 | 1.35564 | 1.36566 | +0.74 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.0161 | 0.00076 | 0.04388 | 0.04383 | -0.12 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 0.0161 | 0.08463 | 0.79274 | 0.79268 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 2.8498 | 0.00076 | 0.20275 | 0.20152 | -0.61 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S cell_fall | 2.8498 | 0.08463 | 1.87012 | 1.85837 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.0161 | 0.00076 | 0.03227 | 0.03225 | -0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 0.0161 | 0.08463 | 1.02847 | 1.02843 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 2.8498 | 0.00076 | 0.29441 | 0.29319 | -0.42 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when !A0&S fall_transition | 2.8498 | 0.08463 | 1.35564 | 1.36566 | +0.74 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.0161 | 0.00076 | 0.03337 | 0.03341 | +0.12 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 0.0161 | 0.08463 | 0.77900 | 0.77895 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 2.8498 | 0.00076 | 0.08703 | 0.08668 | -0.41 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S cell_fall | 2.8498 | 0.08463 | 1.85283 | 1.84078 | -0.65 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.0161 | 0.00076 | 0.03570 | 0.03569 | -0.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 0.0161 | 0.08463 | 1.03090 | 1.03091 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 2.8498 | 0.00076 | 0.39200 | 0.38951 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | A1 combinational when A0&S fall_transition | 2.8498 | 0.08463 | 1.36572 | 1.37696 | +0.82 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0161 | 0.00076 | 0.11750 | 0.11761 | +0.10 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0161 | 0.08463 | 2.13421 | 2.13434 | +0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 2.8498 | 0.00076 | 0.85214 | 0.84676 | -0.63 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 2.8498 | 0.08463 | 3.35484 | 3.35115 | -0.11 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0161 | 0.00076 | 0.08614 | 0.08613 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0161 | 0.08463 | 2.77940 | 2.77934 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 2.8498 | 0.00076 | 0.35030 | 0.34669 | -1.03 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 2.8498 | 0.08463 | 2.79607 | 2.83061 | +1.24 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0161 | 0.00076 | 0.04790 | 0.04778 | -0.26 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0161 | 0.08463 | 0.79541 | 0.79528 | -0.02 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 2.8498 | 0.00076 | 0.24208 | 0.23994 | -0.89 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 2.8498 | 0.08463 | 1.70756 | 1.67475 | -1.92 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0161 | 0.00076 | 0.03228 | 0.03226 | -0.04 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0161 | 0.08463 | 1.02823 | 1.02820 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 2.8498 | 0.00076 | 0.26066 | 0.25846 | -0.84 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 2.8498 | 0.08463 | 1.24632 | 1.25632 | +0.80 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0161 | 0.00076 | 0.14280 | 0.14245 | -0.25 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 0.0161 | 0.08463 | 2.15857 | 2.15833 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 2.8498 | 0.00076 | 0.30016 | 0.29887 | -0.43 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_rise | 2.8498 | 0.08463 | 2.32512 | 2.32367 | -0.06 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0161 | 0.00076 | 0.08593 | 0.08583 | -0.11 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 0.0161 | 0.08463 | 2.77935 | 2.77926 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 2.8498 | 0.00076 | 0.09574 | 0.09663 | +0.93 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational rise_transition | 2.8498 | 0.08463 | 2.78131 | 2.78119 | -0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0161 | 0.00076 | 0.10272 | 0.10279 | +0.07 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 0.0161 | 0.08463 | 0.85132 | 0.85132 | +0.00 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 2.8498 | 0.00076 | 0.80752 | 0.78676 | -2.57 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational cell_fall | 2.8498 | 0.08463 | 1.57816 | 1.55805 | -1.27 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0161 | 0.00076 | 0.03370 | 0.03368 | -0.05 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 0.0161 | 0.08463 | 1.02850 | 1.02843 | -0.01 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 2.8498 | 0.00076 | 0.05686 | 0.05577 | -1.91 | pass |
| sky130_fd_sc_hd__mux2i_1 | S combinational fall_transition | 2.8498 | 0.08463 | 1.03007 | 1.03020 | +0.01 | pass |
