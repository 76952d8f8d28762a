* three-state inverter, Z = !A, driver off at TE_B=1
* both output devices have their source terminal on Z, and the A pull-up sits between two
* enable devices, so that it is cut off from Z and both rails while the driver is off
.subckt einvn_split_enable A TE_B VGND VNB VPB VPWR Z
X0 te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X1 te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 VPWR TE_B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 p1 A p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 p2 TE_B Z VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 n1 A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 VGND te n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
