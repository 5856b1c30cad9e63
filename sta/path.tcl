# OpenSTA script of ivage's timed paths (make path and make playback), run by ivage/sta.py.
# It reads its inputs from the environment:
#   IVAGE_LIBERTY  the library
#   IVAGE_NETLIST  the mapped Verilog netlist, and IVAGE_TOP its top module
#   IVAGE_SDC      the constraints: case analysis, input transitions and loads
#   IVAGE_DERATE   a derate Tcl of ivage derate to source after linking, or empty
#   IVAGE_PATHS    a file of paths, one a line: max or min, rise or fall of the start port, start port, end port
# Each report lies between an "ivage-path" line that names it and an "ivage-end" line.

foreach name {IVAGE_LIBERTY IVAGE_NETLIST IVAGE_TOP IVAGE_SDC IVAGE_DERATE IVAGE_PATHS} {
  if {![info exists ::env($name)]} {
    error "ivage path.tcl: $name is not set"
  }
}

read_liberty $::env(IVAGE_LIBERTY)
read_verilog $::env(IVAGE_NETLIST)
link_design $::env(IVAGE_TOP)
read_sdc $::env(IVAGE_SDC)
if {$::env(IVAGE_DERATE) ne ""} {
  source $::env(IVAGE_DERATE)
}

set paths_file [open $::env(IVAGE_PATHS)]
set paths [split [string trim [read $paths_file]] "\n"]
close $paths_file
foreach line $paths {
  lassign [split $line " "] kind edge start end
  puts "ivage-path $kind $edge $start $end"
  report_checks -unconstrained -path_delay $kind -${edge}_from [get_ports $start] -to [get_ports $end] \
    -format full -digits 6
  puts "ivage-end"
}
