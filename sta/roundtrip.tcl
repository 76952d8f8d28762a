# the caller sets liberty, netlist, constraints and paths before sourcing this file

foreach name {liberty netlist constraints paths} {
  if {![info exists $name]} {
    error "roundtrip.tcl needs the variable $name"
  }
}

set_cmd_units -time ns -capacitance pF

read_liberty $liberty
read_verilog $netlist
link_design roundtrip
read_sdc $constraints

# link_design only warns about a missing cell and carries on with a black box
foreach instance [get_cells *] {
  set reference [get_property $instance ref_name]
  if {[llength [get_lib_cells -quiet */$reference]] != 1} {
    error "instance [get_full_name $instance] of $reference is not linked to exactly one Liberty cell"
  }
}

# OpenSTA keeps arrivals in single precision, and nine decimals of a ns are finer than one
# step of it at these arrivals, so equal text means equal arrivals
foreach path $paths {
  lassign $path from from_edge to to_edge
  set ends [find_timing_paths -unconstrained -path_delay max \
              -${from_edge}_from [get_ports $from] -${to_edge}_to [get_ports $to]]
  if {[llength $ends] != 1} {
    error "[llength $ends] paths from $from ($from_edge) to $to ($to_edge)"
  }
  set seconds [[lindex $ends 0] data_arrival_time]
  puts [format "arrival %s %s %s %s %.9f" $from $from_edge $to $to_edge [expr {$seconds * 1e9}]]
}
