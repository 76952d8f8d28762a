# Three-state tables against the hand-written testbenches at tt_025C_1v80

Written by hand for the report check's tests, in the form that `scaledlib check three-state` writes.

library: scaledlib_hd__tt_025C_1v80.lib, sha256 dae4521a89cbf61a22a6432f7847c604f12636f3ac2810fd198bdfe2822f6093

cells: sky130_fd_sc_hd__einvn_1

result: pass, worst sky130_fd_sc_hd__einvn_1 A to Z combinational cell_rise at 0.12000 ns, 0.010000 pF: +1.00% (+0.50 ps, allowed 2.50 ps) against 5% or 2 ps

## sky130_fd_sc_hd__einvn_1

| corner | arc | table | point | slew (ns) | index (pF) | external load (pF) | library (ns) | ngspice (ns) | error (%) | error (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | A to Z combinational | cell_rise | grid | 0.12000 | 0.010000 | 0.007600 | 0.05050 | 0.05000 | +1.00 | +0.50 |
