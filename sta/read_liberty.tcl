# the caller names the file in the environment variable LIBERTY

if {![info exists ::env(LIBERTY)]} {
  error "read_liberty.tcl needs the environment variable LIBERTY"
}

# start-up and the tcl interpreter are outside the timed span
set start [clock microseconds]
read_liberty $::env(LIBERTY)
set stop [clock microseconds]
puts [format "read_liberty %.6f" [expr {($stop - $start) / 1e6}]]
