# the caller sets liberty, netlist, constraints, design, nets, from and to before sourcing this file

foreach name {liberty netlist constraints design nets from to} {
  if {![info exists $name]} {
    error "path.tcl needs the variable $name"
  }
}

# sdc values are read as ns and pF whatever the library units are
set_cmd_units -time ns -capacitance pF

read_liberty $liberty
read_verilog $netlist
link_design $design
read_sdc $constraints

# no wire load model and no parasitics, so each net is its pin capacitance alone
foreach net $nets {
  # the body runs inside the proc and its errors are caught, so it is passed as a list
  with_output_to_variable text [list report_net -digits 6 $net]
  if {![regexp {Wire capacitance: ([^\n]*)} $text -> wire]} {
    error "report_net gave no wire capacitance for $net"
  }
  puts "wire $net [string trim $wire]"
}

foreach edge {rise fall} {
  set ends [find_timing_paths -unconstrained -${edge}_from [get_ports $from] -to [get_ports $to]]
  if {[llength $ends] != 1} {
    error "[llength $ends] paths from $from ($edge) to $to"
  }
  set end [lindex $ends 0]

  # pins come from the end backwards
  foreach pin [lreverse [[$end path] pins]] {
    puts "pin $edge [get_full_name $pin]"
  }
  switch [$end end_transition] {
    ^ { set output rise }
    v { set output fall }
    default { error "path end has transition [$end end_transition]" }
  }
  puts [format "arrival %s %s %.6f" $edge $output [expr {[$end data_arrival_time] * 1e9}]]
}
