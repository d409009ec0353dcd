#!/usr/bin/env tclsh
# Netlist rules: junction areas, no ideal elements in the IP

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests check.tcl]

# Join continuation lines and drop comments
proc cards {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line]} {
            continue
        }
        if {[string match "+*" $line] && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Faults in one netlist: MOSFETs without junction areas, ideal elements
proc faults {path} {
    set found {}
    set inside 0
    foreach card [cards $path] {
        set lower [string tolower $card]
        if {[string match ".subckt*" $lower]} {
            set inside 1
            continue
        }
        if {[string match ".ends*" $lower]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        set first [string index $lower 0]
        if {$first in {v i e f g h b s w}} {
            lappend found "ideal element: [lindex $card 0]"
        }
        if {$first eq "x" && [regexp {sky130_fd_pr__[np]fet} $lower]} {
            foreach key {as ad ps pd} {
                if {![regexp "\\m${key}\\s*=" $lower]} {
                    lappend found "no $key on [lindex $card 0]"
                }
            }
        }
    }
    return $found
}

# Rejects on planted cases
foreach {case pattern} {missing_areas.spice {no as on} ideal_switch.spice {ideal element}} {
    set path tests/cases/netlist/$case
    set found [expr {[file exists $path] ? [faults $path] : {}}]
    check "$case is rejected" {[regexp $pattern $found]} $found
}

# The IP's own netlists
set netlists [concat [glob -nocomplain spice/*.spice] [glob -nocomplain build/netlist/*.spice]]
check "netlists are present" {[llength $netlists] >= 10} $netlists
foreach path [lsort $netlists] {
    puts "netlist test: $path"
    set found [faults $path]
    check "$path keeps the rules" {[llength $found] == 0} [join $found "; "]
}

summary
