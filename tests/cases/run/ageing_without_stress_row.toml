# no row for the default stress condition of an aged corner, 100 C and 1.80 V
assumptions = "dVt_ref is 18.1 mV after ten years of DC stress at 25 C and 1.80 V."

[[row]]
temp_c = 25
vdd = 1.80
dvt_ref_mv = 18.1
