# Pin capacitance against RC charging at tt_025C_1v80

Written by hand for the report check's tests, in the form that `scaledlib check capacitance` writes.

library: scaledlib_hd__tt_025C_1v80.lib, sha256 dae4521a89cbf61a22a6432f7847c604f12636f3ac2810fd198bdfe2822f6093

cells: sky130_fd_sc_hd__einvn_1, sky130_fd_sc_hd__nor3_1

result: pass, worst sky130_fd_sc_hd__einvn_1 Z rise at A=0,TE_B=1: 3.46% (Liberty 1.9000 fF, RC 1.8365 fF) against 10%
