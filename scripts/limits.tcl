#!/usr/bin/env tclsh
# Reset and over-range record

source [file join [file dirname [file normalize [info script]]] residue.tcl]

namespace eval limits {}

# Summarise conversions counted from reset: {index vin code vc vf residue error_mv miss} each.
# A conversion is over range when its input lies beyond full scale. The first good conversion is
# the first from which every conversion in range meets the limit; the recovery error is the worst
# error of a conversion in range that follows one over range.
proc limits::summary {levels limit range} {
    if {![llength $levels]} {
        error "no conversion to summarise"
    }
    set first_good ""
    set recovery {}
    set worst_after 0.0
    set previous_over 0
    set over_count 0
    for {set k [expr {[llength $levels] - 1}]} {$k >= 0} {incr k -1} {
        lassign [lindex $levels $k] index vin code vc vf residue error_mv
        if {abs($vin) > $range + 1e-6} continue
        if {$error_mv > $limit} break
        set first_good $index
    }
    foreach level $levels {
        lassign $level index vin code vc vf residue error_mv
        set over [expr {abs($vin) > $range + 1e-6}]
        if {$over} {
            incr over_count
        } elseif {$previous_over} {
            lappend recovery [list $index $error_mv]
        }
        set previous_over $over
        if {!$over && $first_good ne "" && $index >= $first_good && $error_mv > $worst_after} {
            set worst_after $error_mv
        }
    }
    set recovery_worst 0.0
    foreach item $recovery {
        set recovery_worst [expr {max($recovery_worst, [lindex $item 1])}]
    }
    if {$over_count && ![llength $recovery]} {
        error "no conversion in range follows one over range"
    }
    return [dict create first_good $first_good recovery $recovery recovery_worst $recovery_worst \
        worst_after $worst_after over_count $over_count]
}

# Command line: limits.tcl ?-measured N? ?-vref V? ?FILE?
if {[info exists argv0] && [file tail $argv0] eq "limits.tcl"} {
    set measured 18
    set vref 0.8
    set path ""
    set arguments $argv
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -measured { set arguments [lassign $arguments measured] }
            -vref     { set arguments [lassign $arguments vref] }
            default {
                if {[string match -* $option]} {
                    residue::fail "unknown option $option"
                }
                set path $option
            }
        }
    }
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            residue::fail "no data file given and SIGNOFF_DIR unset"
        }
        set path [file join $::env(SIGNOFF_DIR) stage.dat]
    }
    if {[catch {residue::evaluate $path 0 $measured $vref} result]} {
        residue::fail $result
    }
    residue::report $result levels
    if {[catch {limits::summary [dict get $result levels] 0.78 0.8} summary]} {
        residue::fail $summary
    }
    set first [dict get $summary first_good]
    if {$first eq ""} {
        puts "limits: no conversion in range meets 0.78 mV from some point on"
        set first -1
    }

    # Conversions count from one after reset
    puts [format "first_good_conversion = %d" [expr {$first < 0 ? -1 : $first + 1}]]
    puts [format "recovery_err_mv = %.5f" [dict get $summary recovery_worst]]
    puts [format "settled_err_mv = %.5f" [dict get $summary worst_after]]
    puts [format "over_range_conversions = %d" [dict get $summary over_count]]
}
