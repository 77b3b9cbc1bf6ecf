# Test nets in OpenSTA: link each net, read its SPEF and report the driver arc
# Run from the repository root: sta -no_init -exit sta/read_nets.tcl
# READ_NETS_LIBERTY, READ_NETS_SPEF and READ_NETS_VERILOG, where set, name the Liberty, the SPEF folder and the
# Verilog folder of another kit's nets; the default kit's are read otherwise

# Take each input from the environment, else the default kit's
proc setting {name default} {
  if {[info exists ::env($name)]} {
    return $::env($name)
  }
  return $default
}
set liberty [setting READ_NETS_LIBERTY lib/sg13g2_impedance_tt.lib]
set spef_folder [setting READ_NETS_SPEF tests/cases/nets]
set verilog_folder [setting READ_NETS_VERILOG sta/nets]

# Read the Liberty once, since a second read of the same library warns
read_liberty $liberty

# Load each net's driver arc
source $verilog_folder/arcs.tcl
if {[llength $net_arcs] == 0} {
  error "$verilog_folder/arcs.tcl lists no net"
}

# Require an arc for every SPEF written
set listed {}
foreach arc $net_arcs {
  lappend listed [lindex $arc 0]
}
foreach path [lsort [glob -nocomplain $spef_folder/*.spef]] {
  set name [file rootname [file tail $path]]
  if {[lsearch -exact $listed $name] < 0} {
    error "$path has no driver arc in $verilog_folder/arcs.tcl"
  }
}

# Link, annotate and report each net
foreach arc $net_arcs {
  lassign $arc name from to
  puts "== net $name: driver/$from -> driver/$to"
  read_verilog $verilog_folder/$name.v
  link_design $name
  read_spef $spef_folder/$name.spef
  report_dcalc -from driver/$from -to driver/$to -digits 4
}
puts "== nets read: [llength $net_arcs]"
