* sky130_fd_sc_hd__nand2_1 fresh and aged at tt_025C_1v80_nbti3y_sp50, second simulation of the NBTI gate study
*
* The test puts a title line, the model library at tt, the kit's netlist and .param slew and load
* ahead of this text. slew is the study's input ramp in seconds and load its load in farads, both
* read from the results file. The ramp is measured between 20% and 80% of the supply, as in the
* kit's library, so a full swing takes slew/0.6.
*
* The capacitance of A is measured by its own copies, each driven alone, as the charge delivered
* over the ramp divided by the supply, the larger of B low and B high for each edge.
*
* B, the slowest input, is timed with A held at 1.8 V. Every edge has its own copy of the gate, so
* that each starts from its own operating point as the study's runs do. The two copies on A give
* the fresh output transition that the study's input ramp equals.

.temp 25
.option method=gear
.param full = {slew/0.6}

* aged subcircuit, shifts of tests/cases/aged/shifts.toml at tt_025C_1v80_nbti3y_sp50
*   X0 (gate A, source VPWR) and X1 (gate B, source VPWR), stress probability 0.5 each
*   50 mV * (0.5 * 3 / 10)^(1/6) = 50 mV * 0.72892 = 36.45 mV
* each PMOS gate sits the shift above its net, so the PMOS is weaker
.subckt sky130_fd_sc_hd__nand2_1_aged A B VGND VNB VPB VPWR Y
X0 Y A_shifted VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B_shifted Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
* X0: 36.45 mV
Vshift0 A_shifted A DC 36.45m
* X1: 36.45 mV
Vshift1 B_shifted B DC 36.45m
.ends

* supplies
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vhigh high 0 1.8

* inputs, each ramp starting at 100 ps
vfall falling 0 pwl(0 1.8 1e-10 1.8 {1e-10 + full} 0)
vrise rising 0 pwl(0 0 1e-10 0 {1e-10 + full} 1.8)

* cell_rise and cell_fall of B
xfresh_rise high falling vgnd vgnd vpwr vpwr y_fresh_rise sky130_fd_sc_hd__nand2_1
xfresh_fall high rising vgnd vgnd vpwr vpwr y_fresh_fall sky130_fd_sc_hd__nand2_1
xaged_rise high falling vgnd vgnd vpwr vpwr y_aged_rise sky130_fd_sc_hd__nand2_1_aged
xaged_fall high rising vgnd vgnd vpwr vpwr y_aged_fall sky130_fd_sc_hd__nand2_1_aged
cfresh_rise y_fresh_rise 0 {load}
cfresh_fall y_fresh_fall 0 {load}
caged_rise y_aged_rise 0 {load}
caged_fall y_aged_fall 0 {load}

* fresh output transitions from A
xramp_rise falling high vgnd vgnd vpwr vpwr y_ramp_rise sky130_fd_sc_hd__nand2_1
xramp_fall rising high vgnd vgnd vpwr vpwr y_ramp_fall sky130_fd_sc_hd__nand2_1
cramp_rise y_ramp_rise 0 {load}
cramp_fall y_ramp_fall 0 {load}

* capacitance of A, with B low and with B high, from the charge its source delivers over a
* 53 ps ramp (20% to 80%, so 88.33 ps in all from 100 ps) and the 2 ns after it, to 2.18833 ns;
* the output is left open
.param capfull = {53p/0.6}
vcap_rise_b0 cap_rise_b0 0 pwl(0 0 1e-10 0 {1e-10 + capfull} 1.8)
vcap_rise_b1 cap_rise_b1 0 pwl(0 0 1e-10 0 {1e-10 + capfull} 1.8)
vcap_fall_b0 cap_fall_b0 0 pwl(0 1.8 1e-10 1.8 {1e-10 + capfull} 0)
vcap_fall_b1 cap_fall_b1 0 pwl(0 1.8 1e-10 1.8 {1e-10 + capfull} 0)
xcap_rise_b0 cap_rise_b0 vgnd vgnd vgnd vpwr vpwr y_cap_rise_b0 sky130_fd_sc_hd__nand2_1
xcap_rise_b1 cap_rise_b1 high vgnd vgnd vpwr vpwr y_cap_rise_b1 sky130_fd_sc_hd__nand2_1
xcap_fall_b0 cap_fall_b0 vgnd vgnd vgnd vpwr vpwr y_cap_fall_b0 sky130_fd_sc_hd__nand2_1
xcap_fall_b1 cap_fall_b1 high vgnd vgnd vpwr vpwr y_cap_fall_b1 sky130_fd_sc_hd__nand2_1
.measure tran q_rise_b0 INTEG i(vcap_rise_b0) FROM=1e-10 TO=2.18833e-9
.measure tran q_rise_b1 INTEG i(vcap_rise_b1) FROM=1e-10 TO=2.18833e-9
.measure tran q_fall_b0 INTEG i(vcap_fall_b0) FROM=1e-10 TO=2.18833e-9
.measure tran q_fall_b1 INTEG i(vcap_fall_b1) FROM=1e-10 TO=2.18833e-9

* delays from 50% to 50%, transitions from 20% to 80%
.measure tran fresh_rise TRIG v(falling) VAL=0.9 FALL=1 TARG v(y_fresh_rise) VAL=0.9 RISE=1
.measure tran fresh_fall TRIG v(rising) VAL=0.9 RISE=1 TARG v(y_fresh_fall) VAL=0.9 FALL=1
.measure tran aged_rise TRIG v(falling) VAL=0.9 FALL=1 TARG v(y_aged_rise) VAL=0.9 RISE=1
.measure tran aged_fall TRIG v(rising) VAL=0.9 RISE=1 TARG v(y_aged_fall) VAL=0.9 FALL=1
.measure tran ramp_rise TRIG v(y_ramp_rise) VAL=0.36 RISE=1 TARG v(y_ramp_rise) VAL=1.44 RISE=1
.measure tran ramp_fall TRIG v(y_ramp_fall) VAL=1.44 FALL=1 TARG v(y_ramp_fall) VAL=0.36 FALL=1

.control
tran 1p 3n
echo point sky130_fd_sc_hd__nand2_1
quit
.endc
.end
