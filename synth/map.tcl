# usage: LIBERTY=file.lib NETLIST=out.v yosys -c synth/map.tcl
# DESIGN and TOP default to the adder and multiplexer of designs/.
foreach name {LIBERTY NETLIST} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "ERROR: map.tcl: set $name"
    exit 1
  }
}
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set design [file join [file dirname [file normalize [info script]]] .. designs adder4_mux.v]
if {[info exists ::env(DESIGN)] && $::env(DESIGN) ne ""} {
  set design $::env(DESIGN)
}
set top adder4_mux
if {[info exists ::env(TOP)] && $::env(TOP) ne ""} {
  set top $::env(TOP)
}
if {![file readable $liberty]} {
  puts "ERROR: map.tcl: $liberty is not readable"
  exit 1
}

# abc otherwise keeps merged SCL files in a cache in the temp directory that every run shares, and warns
# when another run holds the file, so the cache is off and each run reads the Liberty file itself
yosys libcache -scl -disable

yosys read_verilog $design
yosys synth -top $top

yosys abc -liberty $liberty
yosys opt_clean
yosys stat -liberty $liberty

file mkdir [file dirname $netlist]
# -noexpr writes any cell that abc left unmapped as an instance, where the check can see it
yosys write_verilog -noattr -noexpr $netlist
