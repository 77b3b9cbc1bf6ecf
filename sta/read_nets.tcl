# Test nets in OpenSTA: link each net, read its SPEF and report the driver arc
# Run from the repository root: sta -no_init -exit sta/read_nets.tcl

# Read the Liberty once, since a second read of the same library warns
read_liberty lib/sg13g2_impedance_tt.lib

# Load each net's driver arc
source sta/nets/arcs.tcl
if {[llength $net_arcs] == 0} {
  error "sta/nets/arcs.tcl lists no net"
}

# Require an arc for every SPEF written
set listed {}
foreach arc $net_arcs {
  lappend listed [lindex $arc 0]
}
foreach path [lsort [glob -nocomplain tests/cases/nets/*.spef]] {
  set name [file rootname [file tail $path]]
  if {[lsearch -exact $listed $name] < 0} {
    error "$path has no driver arc in sta/nets/arcs.tcl"
  }
}

# Link, annotate and report each net
foreach arc $net_arcs {
  lassign $arc name from to
  puts "== net $name: driver/$from -> driver/$to"
  read_verilog sta/nets/$name.v
  link_design $name
  read_spef tests/cases/nets/$name.spef
  report_dcalc -from driver/$from -to driver/$to -digits 4
}
puts "== nets read: [llength $net_arcs]"
