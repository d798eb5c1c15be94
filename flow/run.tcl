#!/usr/bin/env tclsh
# spwm_logic through the OpenROAD flow

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set log [file join $work flow.log]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
if {[info exists ::env(NUM_CORES)] && $::env(NUM_CORES) ne ""} {
  set cores $::env(NUM_CORES)
} elseif {[catch {exec nproc} cores]} {
  fail "nproc failed: $cores"
}

# start from an empty work folder
file delete -force $work
file mkdir $work
set results [file join $work results sky130hd spwm_logic base]
set reports [file join $work reports sky130hd spwm_logic base]
set logs [file join $work logs sky130hd spwm_logic base]

# run the stock flow stage by stage
set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
  DESIGN_CONFIG=[file join $root flow config.mk] \
  PROJECT_ROOT=$root WORK_HOME=$work NUM_CORES=$cores]
puts "flow: $cores cores, log in $log"
foreach stage {synth floorplan place cts route finish} {
  puts "flow: $stage"
  set start [clock milliseconds]
  if {[catch {exec {*}$make $stage >>& $log} message]} {
    catch {exec tail -n 30 $log} tail
    puts stderr $tail
    fail "stage $stage failed"
  }
  puts "flow: $stage done in [expr {([clock milliseconds] - $start) / 1000.0}] s"
}

foreach file {6_final.odb 6_final.spef} {
  if {![file exists [file join $results $file]]} {
    fail "$file was not written"
  }
}

# read the router's violations
set route_json [file join $logs 5_2_route.json]
if {[catch {open $route_json} channel]} {
  fail "no route metrics: $channel"
}
set text [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} $text -> violations]} {
  fail "no violation count in $route_json"
}
puts "route_violations = $violations"

# time the routed design one Liberty corner at a time
set kit_lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners {
  slow sky130_fd_sc_hd__ss_n40C_1v60.lib
  fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}
set tech_lef [file join $::env(FLOW_HOME) platforms sky130hd lef sky130_fd_sc_hd.tlef]
set cell_lef [file join $::env(FLOW_HOME) platforms sky130hd lef sky130_fd_sc_hd_merged.lef]
foreach {corner lib} $corners {
  set script [file join $work sta_$corner.tcl]
  set channel [open $script w]
  puts $channel "read_db [file join $results 6_final.odb]
read_liberty [file join $kit_lib $lib]
read_sdc [file join $root flow constraint.sdc]
set_propagated_clock \[all_clocks\]
read_spef [file join $results 6_final.spef]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts \"setup = \[sta::format_time \[sta::worst_slack_cmd max\] 4\]\"
puts \"hold = \[sta::format_time \[sta::worst_slack_cmd min\] 4\]\"
report_checks -path_delay min_max -format full_clock_expanded
exit"
  close $channel
  if {[catch {exec openroad -no_init -no_splash -threads 1 $script 2>@1} output]} {
    puts stderr $output
    fail "timing at the $corner corner failed"
  }
  set channel [open [file join $work sta_$corner.log] w]
  puts $channel $output
  close $channel
  foreach check {setup hold} {
    if {![regexp -line "^$check = (-?\[0-9.\]+)\$" $output -> slack]} {
      fail "no $check slack at the $corner corner (sta_$corner.log)"
    }
    puts "${check}_slack_${corner}_ns = $slack"
  }
}

# sum the area of the logic cells
set script [file join $work area.tcl]
set channel [open $script w]
puts $channel "read_db [file join $results 6_final.odb]"
puts $channel {set block [ord::get_db_block]
set units [[$block getTech] getDbUnitsPerMicron]
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [string match *tapvpwrvgnd* [$master getName]]} {
    continue
  }
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts [format "cell_area = %.1f" $area]
exit}
close $channel
if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script 2>@1} output]} {
  puts stderr $output
  fail "area count failed"
}
if {![regexp -line {^cell_area = ([0-9.]+)$} $output -> area]} {
  fail "no cell area in the routed design"
}
puts "cell_area_um2 = $area"
