# the row at 100 C and 1.80 V is just above the 200 mV limit of dVt_ref
assumptions = "dVt_ref is 200.001 mV after ten years of DC stress at 100 C and 1.80 V."

[[row]]
temp_c = 100
vdd = 1.80
dvt_ref_mv = 200.001
