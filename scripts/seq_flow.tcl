#!/usr/bin/env tclsh
# Sequencer through the stock ORFS flow

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set work $root/build/seq_flow
set netlist build/seq/seq.v
if {![file exists $netlist]} {
    puts "seq_flow: $netlist is missing, run make synth"
    exit 1
}

# Start from an empty work folder
file delete -force $work
file mkdir $work
set ::env(SEQ_ROOT) $root
set ::env(WORK_HOME) $work
set results $work/results/sky130hd/seq/base

# Run the stock flow once, naming each step as it starts
set start [clock milliseconds]
set log [open $work/flow.log w]
set channel [open "|/usr/bin/time -f {%U %S} -o $work/flow.time make -C $flow_home DESIGN_CONFIG=$root/scripts/seq_flow/config.mk 2>@1"]
while {[gets $channel line] >= 0} {
    puts $log $line
    if {[regexp {^Running \S+, stage (\S+)} $line -> step]} {
        puts "seq_flow: $step"
    }
}
close $log
if {[catch {close $channel}]} {
    puts [exec tail -n 20 $work/flow.log]
    puts "seq_flow: the flow failed"
    exit 1
}
lassign [split [string trim [exec tail -n 1 $work/flow.time]]] user system
set cpu [expr {$user + $system}]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
puts [format "seq_flow: flow took %.0f s of CPU and %.0f s of wall time" $cpu $wall]

# Route violations after detailed routing, and antenna violations
set violations ""
set channel [open $work/logs/sky130hd/seq/base/5_2_route.json]
set metrics [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $metrics -> violations]} {
    puts "seq_flow: the route metrics give no violation count"
    exit 1
}
regexp {"detailedroute__antenna__violating__nets":\s*(\d+)} $metrics -> antenna
if {[info exists antenna]} {
    incr violations $antenna
}
puts "route_violations = $violations"

# Delay cells of the synthesised netlist, by instance name
set channel [open $netlist]
set cells {}
foreach {- master name} [regexp -all -inline {(sky130_fd_sc_hd__clkdlybuf4s\d+_\d+)\s+\\?(\S+)\s*\(} [read $channel]] {
    lappend cells "$name $master"
}
close $channel
puts "seq_flow: [llength $cells] delay cells in $netlist"
set ::env(SEQ_DELAY_CELLS) [join $cells "\n"]
set ::env(SEQ_RESULTS) $results

# Slack, kept cells and gaps from OpenSTA on the routed design
set status [catch {exec openroad -no_init -exit scripts/seq_flow/report.tcl 2>@1} output]
set missing 1
foreach line [split $output "\n"] {
    if {[regexp {^(seq_flow:|\w+ = )} $line]} {
        puts $line
    }
    regexp {^delay_cells_missing = (\d+)} $line -> missing
}
if {$status} {
    puts $output
    puts "seq_flow: timing report failed"
    exit 1
}
if {$missing != 0} {
    puts "seq_flow: $missing delay cells did not survive the flow"
    exit 1
}
