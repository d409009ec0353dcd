#!/usr/bin/env tclsh
# Matched MIM units in fine_core

set expected_units 48
set passed 0
set failed 0

proc check {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass: $name"
    } else {
        incr failed
        puts "FAIL: $name ($detail)"
    }
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

set netlist [expr {$argc > 0 ? [lindex $argv 0] : "build/netlist/fine_core.spice"}]
puts "reading $netlist"

# Read the netlist, joining continuation lines
if {[catch {open $netlist} channel]} {
    check "netlist readable" 0 "cannot open $netlist"
    finish
}
set text [read $channel]
close $channel
regsub -all {\n\+} $text { } text
check "netlist readable" 1 ""

set has_subckt [regexp -line {^\.subckt fine_core\s} $text]
check ".subckt fine_core present" $has_subckt "no .subckt fine_core line"
if {!$has_subckt} {
    finish
}

# Collect every cap_mim_m3_1 instance inside fine_core
set body ""
regexp {\.subckt fine_core\s.*?\n\.ends} $text body
set units {}
foreach line [split $body "\n"] {
    if {[string match -nocase "*sky130_fd_pr__cap_mim_m3_1*" $line]} {
        lappend units $line
    }
}
puts "found [llength $units] cap_mim_m3_1 instances"
check "$expected_units units" [expr {[llength $units] == $expected_units}] "found [llength $units]"

# Check each unit's size and multiplicity
set sizes {}
set multiple {}
set garbled {}
foreach line $units {
    set name [lindex $line 0]
    if {![regexp -nocase {\mW\s*=\s*([0-9.eE+-]+)} $line -> width] ||
        ![regexp -nocase {\mL\s*=\s*([0-9.eE+-]+)} $line -> length]} {
        lappend garbled $name
        continue
    }
    dict set sizes "$width x $length" 1
    foreach key {m mf mult} {
        if {[regexp -nocase "\\m$key\\s*=\\s*(\\S+)" $line -> value] && ![string is double -strict $value]} {
            lappend garbled $name
        } elseif {[info exists value] && [string is double -strict $value] && $value != 1} {
            lappend multiple "$name $key=$value"
        }
        unset -nocomplain value
    }
}
check "every unit has W and L" [expr {[llength $garbled] == 0}] "unreadable: $garbled"
check "one size for every unit" [expr {[dict size $sizes] == 1}] "sizes: [dict keys $sizes]"
check "no m, MF or mult other than 1" [expr {[llength $multiple] == 0}] $multiple

finish
