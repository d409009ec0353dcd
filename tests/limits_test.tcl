#!/usr/bin/env tclsh
# Reset and over-range summary tests

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/residue.tcl
source tests/check.tcl

# Level records as the residue evaluation gives them: index vin code vc vf residue error_mv miss
proc record {pairs} {
    set levels {}
    set index 0
    foreach {vin error_mv} $pairs {
        lappend levels [list $index $vin 0 0 0 0 $error_mv 0]
        incr index
    }
    return $levels
}

# Known answer: two slow conversions after reset, two over-range ones each followed by a small level
set levels [record {0.4 5.0  -0.3 0.9  0.8 0.5  0.01 0.2  1.0 300  0.02 0.6  -1.0 280  -0.02 0.3}]
set summary [residue::limits $levels 0.78 0.8]
check "first good conversion after the slow ones" {[dict get $summary first_good] == 2} $summary
check "two over range" {[dict get $summary over_count] == 2} $summary
check "recovery is the worse follower" {[dict get $summary recovery_worst] == 0.6} $summary
check "settled error leaves out over range" {[dict get $summary worst_after] == 0.6} $summary
check "each follower listed" {[dict get $summary recovery] eq {{5 0.6} {7 0.3}}} [dict get $summary recovery]

# Both orders of unequal recoveries give the same worst
set swapped [record {0.4 5.0  -0.3 0.9  0.8 0.5  0.01 0.2  1.0 300  0.02 0.3  -1.0 280  -0.02 0.6}]
check "recovery worst in the other order" {[dict get [residue::limits $swapped 0.78 0.8] recovery_worst] == 0.6} ""

# Full scale itself is in range and counts; a miss late in the record moves the first good on
set late [record {0.4 0.1  0.8 0.9  0.3 0.2  -0.3 0.1}]
check "full scale counts as in range" {[dict get [residue::limits $late 0.78 0.8] first_good] == 2} ""
set never [record {0.4 0.1  0.3 0.2  -0.3 1.56}]
check "a miss in the last conversion leaves no good one" {[dict get [residue::limits $never 0.78 0.8] first_good] eq ""} ""
set half [record {0.4 0.1  0.3 0.2  -0.3 0.39}]
check "half the limit passes" {[dict get [residue::limits $half 0.78 0.8] first_good] == 0} ""

# Missing or garbled input fails
check "no conversion fails" {[catch {residue::limits {} 0.78 0.8}]} "no error"
check "over range at the end has no follower" {[catch {residue::limits [record {0.3 0.1  1.0 200}] 0.78 0.8}]} "no error"
check "garbled record fails" {[catch {exec tclsh scripts/residue.tcl -limits tests/cases/residue/garbled.dat 2>@1}]} "no error"
check "missing record fails" {[catch {exec tclsh scripts/residue.tcl -limits tests/cases/residue/none.dat 2>@1}]} "no error"

summary
