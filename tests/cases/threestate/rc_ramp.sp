* ideal ramp into a resistor and capacitor, a circuit with a known answer for the testbench measurement
*
*       name  related  output  timing_type    input  output
*@ bench rise  in       out     combinational  rise   rise
*@ bench fall  in       out     combinational  fall   fall

vrise rise_in 0 pwl(0 0 1n 0)
rrise rise_in rise_out 10k
crise rise_out 0 10f

vfall fall_in 0 pwl(0 {vdd} 1n {vdd})
rfall fall_in fall_out 10k
cfall fall_out 0 10f
