#!/usr/bin/env tclsh
# Project test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Listed misses: failures that are known and written down, one "script: check" a line
set listed {}
if {[file exists tests/misses.txt]} {
    set channel [open tests/misses.txt]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            lappend listed $line
        }
    }
    close $channel
}

set scripts [list tests/residue_test.tcl tests/model_test.tcl tests/limits_test.tcl tests/stress_test.tcl tests/mim_units.tcl tests/netlist_test.tcl tests/tools_test.tcl tests/seq_test.tcl tests/plots_test.tcl]
set passed 0
set failed 0
set misses {}

foreach script $scripts {
    puts "== $script"
    if {![file exists $script]} {
        puts "FAIL: $script is missing"
        incr failed
        continue
    }
    set status [catch {exec tclsh $script 2>@1} output]
    puts $output
    set summary [lrange [regexp -all -inline -line {^(\d+) passed, (\d+) failed$} $output] end-2 end]
    if {[llength $summary] != 3} {
        puts "FAIL: $script printed no summary"
        incr failed
        continue
    }
    lassign $summary -> script_passed script_failed
    incr passed $script_passed
    foreach line [split $output "\n"] {
        if {[regexp {^FAIL: (.*)$} $line -> name]} {
            set key "[file tail $script]: $name"
            if {[lsearch -exact $listed $key] >= 0} {
                lappend misses $key
            } else {
                incr failed
            }
        }
    }
    if {$status && $script_failed == 0} {
        puts "FAIL: $script exited non-zero with no failed check"
        incr failed
    }
}

if {[llength $misses] > 0} {
    puts "listed misses (known, written in tests/misses.txt):"
    foreach miss $misses {
        puts "  $miss"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
