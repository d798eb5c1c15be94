#!/usr/bin/env tclsh
# Icarus runs of the logic: bench or reset

set root [file normalize [file join [file dirname [info script]] ..]]
set test [lindex $argv 0]

proc fail {message} {
  puts stderr "logic $::test: $message"
  exit 1
}

if {$test ni {bench reset}} {
  fail "usage: tclsh tb/run.tcl bench|reset"
}
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
  set work [file normalize $::env(SIGNOFF_DIR)]
} else {
  set work [file join $root build logic $test]
}
file mkdir $work
set kit_verilog [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set kit_models [list [file join $kit_verilog primitives.v] [file join $kit_verilog sky130_fd_sc_hd.v]]

# compile and run one view; returns what vvp printed
proc simulate {name sources} {
  set binary [file join $::work $name.vvp]
  foreach source $sources {
    if {![file exists $source]} {
      fail "missing $source"
    }
  }
  if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $binary {*}$sources 2>@1} message]} {
    fail "iverilog failed on $name:\n$message"
  }
  if {[catch {exec vvp -n $binary 2>@1} output]} {
    fail "vvp failed on $name:\n$output"
  }
  set channel [open [file join $::work $name.log] w]
  puts $channel $output
  close $channel
  return $output
}

# read one printed figure
proc figure {output name} {
  if {![regexp -line "^$name = (-?\[0-9\]+)\$" $output -> value]} {
    fail "no $name printed"
  }
  return $value
}

cd $root
if {$test eq "bench"} {
  puts "logic bench: the model with the RTL, in Icarus"
  set output [simulate logic_bench [list rtl/spwm_logic.sv model/akispwm_model.sv tb/logic_bench.sv]]
  foreach line [split $output \n] {
    if {[regexp {^[a-z0-9_]+: } $line]} {
      puts $line
    }
  }
  puts "failures = [figure $output failures]"
  exit 0
}

# reset test on the RTL
puts "logic reset: RTL"
set output [simulate reset_rtl [list rtl/spwm_logic.sv tb/logic_reset.sv]]
puts [string trim [join [lsearch -all -inline [split $output \n] logic_reset:*] \n]]
set rtl [figure $output unknown_outputs]
puts "unknown_outputs_rtl = $rtl"

# reset test on the synthesised netlist
puts "logic reset: synthesis through the flow"
set synth [file join $work synth]
file delete -force $synth
set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
  DESIGN_CONFIG=[file join $root flow config.mk] PROJECT_ROOT=$root WORK_HOME=$synth synth]
if {[catch {exec {*}$make >& [file join $work synth.log]} message]} {
  fail "synthesis failed (synth.log)"
}
set netlist [file join $synth results sky130hd spwm_logic base 1_2_yosys.v]
set output [simulate reset_netlist [list {*}$kit_models $netlist tb/logic_reset.sv]]
puts [string trim [join [lsearch -all -inline [split $output \n] logic_reset:*] \n]]
set netlist_count [figure $output unknown_outputs]
puts "unknown_outputs_netlist = $netlist_count"
puts "unknown_outputs = [expr {$rtl + $netlist_count}]"
