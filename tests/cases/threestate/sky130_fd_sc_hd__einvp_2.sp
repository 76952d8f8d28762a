* sky130_fd_sc_hd__einvp_2 three-state output tables testbench
*
* The check puts the model library, the kit subcircuit, .param vdd, .temp and the transient
* options ahead of this text. It drives each bench by altering source v<bench> on node
* <bench>_in and capacitor c<bench> on node <bench>_out, and measures on those two nodes.
*
*@ ports A TE VGND VNB VPB VPWR Z
*
*       name           related  output  timing_type         input  output
*@ bench a_fall_z_rise   A        Z       combinational       fall   rise
*@ bench a_rise_z_fall   A        Z       combinational       rise   fall
*@ bench enable_z_rise   TE       Z       three_state_enable  rise   rise
*@ bench enable_z_fall   TE       Z       three_state_enable  rise   fall

vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
vlow low 0 0
vhigh high 0 {vdd}

* A to Z, enabled by TE high
va_fall_z_rise a_fall_z_rise_in 0 pwl(0 {vdd} 1n {vdd})
xa_fall_z_rise a_fall_z_rise_in high vgnd vnb vpb vpwr a_fall_z_rise_out sky130_fd_sc_hd__einvp_2
ca_fall_z_rise a_fall_z_rise_out 0 1f

va_rise_z_fall a_rise_z_fall_in 0 pwl(0 0 1n 0)
xa_rise_z_fall a_rise_z_fall_in high vgnd vnb vpb vpwr a_rise_z_fall_out sky130_fd_sc_hd__einvp_2
ca_rise_z_fall a_rise_z_fall_out 0 1f

* TE to Z, A low for a rising Z and high for a falling Z
* Z floats while TE is low, so .ic holds it at the other rail until the enable ramp.
venable_z_rise enable_z_rise_in 0 pwl(0 0 1n 0)
xenable_z_rise low enable_z_rise_in vgnd vnb vpb vpwr enable_z_rise_out sky130_fd_sc_hd__einvp_2
cenable_z_rise enable_z_rise_out 0 1f
.ic v(enable_z_rise_out)=0

venable_z_fall enable_z_fall_in 0 pwl(0 0 1n 0)
xenable_z_fall high enable_z_fall_in vgnd vnb vpb vpwr enable_z_fall_out sky130_fd_sc_hd__einvp_2
cenable_z_fall enable_z_fall_out 0 1f
.ic v(enable_z_fall_out)={vdd}
