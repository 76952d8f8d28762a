# named for the tt process at 25 C and 1.80 V, and configured with the ss process at 100 C and 1.6 V
cells = [
    "sky130_fd_sc_hd__nor3_1",
]

[[corner]]
name = "tt_025C_1v80"
process = "ss"
vdd = 1.6
temp = 100
