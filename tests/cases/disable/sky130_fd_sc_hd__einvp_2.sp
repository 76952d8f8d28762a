* sky130_fd_sc_hd__einvp_2 disable delay testbench
*
* The check puts the model library, the subcircuit, .param vdd, .temp and the options ahead of
* this text and writes the control block. For each bench it takes the on-resistance of an
* enabled copy from the operating point, as the drop of node <bench>_on from its driven rail over
* the current of source v<bench>_on, which holds that node 10% of VDD off the rail. It sets
* r<bench> to the chosen multiple of it, ramps source v<bench> and reads nodes <bench>_in and
* <bench>_out from the written waveforms.
*
*@ ports A TE VGND VNB VPB VPWR Z
*
*       name  related  output  input  output (rise is 0 to Z)
*@ bench rise  TE       Z       fall   rise
*@ bench fall  TE       Z       fall   fall

vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
vlow low 0 0
vhigh high 0 {vdd}

* 0 to Z: A high holds Z low until TE falls, then rrise pulls it up
vrise rise_in 0 pwl(0 {vdd} 1n {vdd})
xrise high rise_in vgnd vnb vpb vpwr rise_out sky130_fd_sc_hd__einvp_2
rrise rise_out high 1meg
xrise_on high high vgnd vnb vpb vpwr rise_on sky130_fd_sc_hd__einvp_2
vrise_on rise_on 0 dc {0.1*vdd}

* 1 to Z: A low holds Z high until TE falls, then rfall pulls it down
vfall fall_in 0 pwl(0 {vdd} 1n {vdd})
xfall low fall_in vgnd vnb vpb vpwr fall_out sky130_fd_sc_hd__einvp_2
rfall fall_out low 1meg
xfall_on low high vgnd vnb vpb vpwr fall_on sky130_fd_sc_hd__einvp_2
vfall_on fall_on 0 dc {0.9*vdd}
