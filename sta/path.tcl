# the caller sets liberty, netlist and constraints before sourcing this file

foreach name {liberty netlist constraints} {
  if {![info exists $name]} {
    error "path.tcl needs the variable $name"
  }
}

# sdc values are read as ns and pF whatever the library units are
set_cmd_units -time ns -capacitance pF

read_liberty $liberty
read_verilog $netlist
link_design path
read_sdc $constraints

# no wire load model and no parasitics, so each net is its pin capacitance alone
foreach net {n1 n2 out} {
  # the body runs inside the proc and its errors are caught, so it is passed as a list
  with_output_to_variable text [list report_net -digits 6 $net]
  if {![regexp {Wire capacitance: ([^\n]*)} $text -> wire]} {
    error "report_net gave no wire capacitance for $net"
  }
  puts "wire $net [string trim $wire]"
}

foreach edge {rise fall} {
  set ends [find_timing_paths -unconstrained -${edge}_from [get_ports in] -to [get_ports out]]
  if {[llength $ends] != 1} {
    error "[llength $ends] paths from in ($edge) to out"
  }
  set seconds [[lindex $ends 0] data_arrival_time]
  puts [format "arrival %s %.6f" $edge [expr {$seconds * 1e9}]]
}
