* sky130_fd_sc_hd__ebufn_1 three-state output tables testbench
*
* The check puts the model library, the kit subcircuit, .param vdd, .temp and the transient
* options ahead of this text. It drives each bench by altering source v<bench> on node
* <bench>_in and capacitor c<bench> on node <bench>_out, and measures on those two nodes.
*
*@ ports A TE_B VGND VNB VPB VPWR Z
*
*       name           related  output  timing_type         input  output
*@ bench a_rise_z_rise   A        Z       combinational       rise   rise
*@ bench a_fall_z_fall   A        Z       combinational       fall   fall
*@ bench enable_z_rise   TE_B     Z       three_state_enable  fall   rise
*@ bench enable_z_fall   TE_B     Z       three_state_enable  fall   fall

vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
vlow low 0 0
vhigh high 0 {vdd}

* A to Z, a buffer enabled by TE_B low
va_rise_z_rise a_rise_z_rise_in 0 pwl(0 0 1n 0)
xa_rise_z_rise a_rise_z_rise_in low vgnd vnb vpb vpwr a_rise_z_rise_out sky130_fd_sc_hd__ebufn_1
ca_rise_z_rise a_rise_z_rise_out 0 1f

va_fall_z_fall a_fall_z_fall_in 0 pwl(0 {vdd} 1n {vdd})
xa_fall_z_fall a_fall_z_fall_in low vgnd vnb vpb vpwr a_fall_z_fall_out sky130_fd_sc_hd__ebufn_1
ca_fall_z_fall a_fall_z_fall_out 0 1f

* TE_B to Z, A high for a rising Z and low for a falling Z
* Z floats while TE_B is high, so .ic holds it at the other rail until the enable ramp.
venable_z_rise enable_z_rise_in 0 pwl(0 {vdd} 1n {vdd})
xenable_z_rise high enable_z_rise_in vgnd vnb vpb vpwr enable_z_rise_out sky130_fd_sc_hd__ebufn_1
cenable_z_rise enable_z_rise_out 0 1f
.ic v(enable_z_rise_out)=0

venable_z_fall enable_z_fall_in 0 pwl(0 {vdd} 1n {vdd})
xenable_z_fall low enable_z_fall_in vgnd vnb vpb vpwr enable_z_fall_out sky130_fd_sc_hd__ebufn_1
cenable_z_fall enable_z_fall_out 0 1f
.ic v(enable_z_fall_out)={vdd}
