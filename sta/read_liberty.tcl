# usage: LIBERTY=file.lib sta -no_init -exit sta/read_liberty.tcl
# OpenSTA prints its own warnings and errors ahead of the summary line.
if {![info exists ::env(LIBERTY)] || $::env(LIBERTY) eq ""} {
  puts "Error: read_liberty.tcl: set LIBERTY to the Liberty file to read"
  exit 1
}
set liberty $::env(LIBERTY)
if {![file readable $liberty]} {
  puts "Error: read_liberty.tcl: $liberty is not readable"
  exit 1
}

read_liberty $liberty

set libraries [get_libs *]
if {[llength $libraries] != 1} {
  puts "Error: read_liberty.tcl: $liberty gave [llength $libraries] libraries"
  exit 1
}
set name [get_name [lindex $libraries 0]]
puts "read_liberty: $liberty library $name cells [llength [get_lib_cells $name/*]]"
