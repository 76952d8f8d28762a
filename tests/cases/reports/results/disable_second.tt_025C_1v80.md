# Second simulation of the disable delay at tt_025C_1v80

Written by hand for the report check's tests, in the form that `scaledlib check disable` writes.

library: scaledlib_hd__tt_025C_1v80.lib, sha256 dae4521a89cbf61a22a6432f7847c604f12636f3ac2810fd198bdfe2822f6093

cells: sky130_fd_sc_hd__einvn_1

result: pass, worst sky130_fd_sc_hd__einvn_1 0 to Z (cell_rise) at 0.01 ns: +0.01 ps (+0.02%, allowed 2.00 ps)
