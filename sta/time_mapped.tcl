# usage: LIBERTY=file.lib NETLIST=mapped.v sta -no_init -no_splash -exit sta/time_mapped.tcl
# TOP defaults to adder4_mux. The design is combinational, so a virtual clock times it from inputs to outputs.
foreach name {LIBERTY NETLIST} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: time_mapped.tcl: set $name"
    exit 1
  }
  if {![file readable $::env($name)]} {
    puts "Error: time_mapped.tcl: $::env($name) is not readable"
    exit 1
  }
}
set top adder4_mux
if {[info exists ::env(TOP)] && $::env(TOP) ne ""} {
  set top $::env(TOP)
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $top

# virtual clock, in the library's units (ns and pF for sky130hd)
create_clock -name virtual -period 10
set inputs [all_inputs]
set_input_delay 0 -clock virtual $inputs
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.1 $inputs
set_load 0.005 [all_outputs]

report_checks -path_delay max -fields {slew cap input_pins} -digits 4
