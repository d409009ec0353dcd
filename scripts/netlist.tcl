#!/usr/bin/env tclsh
# Leaf netlister

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: netlist.tcl CELL.sch OUT.spice"
}
lassign $argv schematic output

if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A]} {
    fail "PDK_ROOT does not hold sky130A"
}
if {[auto_execok xschem] eq ""} {
    fail "xschem is not on PATH"
}
set rcfile $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Make the per-user folder that xschem expects, or runs exit without a netlist
if {[info exists ::env(HOME)] && $::env(HOME) ne ""} {
    file mkdir [file join $::env(HOME) .xschem]
}

set workdir [file dirname [file normalize $output]]
file mkdir $workdir
set name [file tail $output]
set library [file dirname [file normalize $schematic]]
set settings "set undo_type memory; set top_is_subckt 1; set lvs_ignore 0; append XSCHEM_LIBRARY_PATH :$library"
if {[catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl $settings -o $workdir -N $name $schematic 2>@1} log]} {
    fail "xschem failed on $schematic: $log"
}

# Check the netlist before anyone includes it
if {![file exists $output]} {
    fail "xschem wrote no $output"
}
set channel [open $output]
set text [read $channel]
close $channel
set cell [file rootname [file tail $schematic]]
if {![regexp -line "^\\.subckt $cell " $text]} {
    fail "$output has no .subckt $cell"
}
if {[regexp -nocase {symbol not found|missing} $log]} {
    fail "xschem reported a missing symbol for $schematic: $log"
}
puts "netlist: $schematic -> $output"
