#!/usr/bin/env tclsh
# Residue post-processor tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts residue.tcl]

source [file join $root tests check.tcl]

# Piecewise-linear value with 100 ps edges at the given times
proc level_at {time edges initial} {
    set value $initial
    foreach {edge target} $edges {
        if {$time >= $edge + 50e-12} {
            set value $target
        } elseif {$time > $edge - 50e-12} {
            set value [expr {$value + ($target - $value) * ($time - $edge + 50e-12) / 100e-12}]
            break
        } else {
            break
        }
    }
    return $value
}

# Write a synthetic record of an ideal stage with chosen residue errors
proc write_record {path errors {narrow_gap 0.4e-9} {conversions 18}} {
    set gap 0.5e-9
    set start 20e-9
    set period 50e-9
    set vref 0.8
    set levels {}
    for {set k 0} {$k <= $conversions} {incr k} {
        lappend levels [expr {(($k * 7) % 16 - 7.5) * 0.1}]
    }
    foreach name {phi1 phi1e phi2a phi2ae phi2b phi2be vinp vinn vchp vchn vfhp vfhn d_hi d_lo} {
        set edges($name) {}
    }
    for {set k 0} {$k <= $conversions} {incr k} {
        set t [expr {$start + $k * $period}]
        set vin [lindex $levels $k]
        set code [expr {$vin > 0.2 ? 1 : ($vin < -0.2 ? -1 : 0)}]
        set ideal [expr {2.0 * $vin - $code * $vref}]
        set injected [expr {[dict exists $errors [expr {$k - 2}]] ? [dict get $errors [expr {$k - 2}]] : 0.0}]
        set residue [expr {$ideal + 2.0 * $injected}]
        set vc [expr {0.98 * $ideal}]
        set vf [expr {$residue - $vc}]
        set fine_rise [expr {$k == 7 ? $t + 31.25e-9 + $gap + $narrow_gap : $t + 31.25e-9 + 2 * $gap}]
        lappend edges(phi1e) [expr {$t + 2 * $gap}] 1.8 [expr {$t + 12.5e-9}] 0.0
        lappend edges(phi1) [expr {$t + 2 * $gap}] 1.8 [expr {$t + 12.5e-9 + $gap}] 0.0
        lappend edges(phi2ae) [expr {$t + 12.5e-9 + 2 * $gap}] 1.8 [expr {$t + 31.25e-9}] 0.0
        lappend edges(phi2a) [expr {$t + 12.5e-9 + 2 * $gap}] 1.8 [expr {$t + 31.25e-9 + $gap}] 0.0
        lappend edges(phi2be) $fine_rise 1.8 [expr {$t + 50e-9}] 0.0
        lappend edges(phi2b) $fine_rise 1.8 [expr {$t + 50e-9 + $gap}] 0.0
        set step [expr {$k == 0 ? 1e-9 : $t - 30e-9}]
        lappend edges(vinp) $step [expr {0.9 + $vin / 2}]
        lappend edges(vinn) $step [expr {0.9 - $vin / 2}]
        lappend edges(vchp) [expr {$t + 31.25e-9}] [expr {0.9 + $vc / 2}]
        lappend edges(vchn) [expr {$t + 31.25e-9}] [expr {0.9 - $vc / 2}]
        lappend edges(vfhp) [expr {$t + 50e-9}] [expr {0.9 + $vf / 2}]
        lappend edges(vfhn) [expr {$t + 50e-9}] [expr {0.9 - $vf / 2}]
        lappend edges(d_hi) [expr {$t + 14e-9}] [expr {$code == 1 ? 1.8 : 0.0}]
        lappend edges(d_lo) [expr {$t + 14e-9}] [expr {$code >= 0 ? 1.8 : 0.0}]
    }
    set channel [open $path w]
    puts $channel "time v(vinp) v(vinn) v(vchp) v(vchn) v(vfhp) v(vfhn) v(d_hi) v(d_lo) v(phi1) v(phi1e) v(phi2a) v(phi2ae) v(phi2b) v(phi2be) v(vdda) v(vddd) i(vdda) i(vddd)"
    set stop [expr {$start + ($conversions + 1.2) * $period}]
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + 50e-12}]} {
        set row [list [format %.6e $time]]
        foreach name {vinp vinn vchp vchn vfhp vfhn d_hi d_lo phi1 phi1e phi2a phi2ae phi2b phi2be} {
            set initial [expr {[string match v* $name] ? 0.9 : 0.0}]
            lappend row [format %.9e [level_at $time $edges($name) $initial]]
        }
        lappend row 1.8 1.8 -5e-4 -2e-4
        puts $channel [join $row " "]
    }
    close $channel
}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] residue_test_[pid]]
file mkdir $scratch

# Known answer: 0.6 mV input-referred on level 3, -0.3 mV on level 9
puts "residue test: known answer"
write_record $scratch/known.dat {3 0.6e-3 9 -0.3e-3}
set result [residue::evaluate $scratch/known.dat 2 16 0.8]
check "worst error 0.6 mV" {abs([dict get $result worst] - 0.6) < 0.01} [dict get $result worst]
check "no wrong level" {[dict get $result wrong] == 0} [dict get $result wrong]
check "power 1.26 mW" {abs([dict get $result power] - 1.26e-3) < 1e-6} [dict get $result power]
check "smallest gap 0.4 ns" {abs([dict get $result min_gap] - 0.4e-9) < 5e-12} [dict get $result min_gap]
check "largest gap 0.5 ns" {abs([dict get $result max_gap] - 0.5e-9) < 5e-12} [dict get $result max_gap]
set codes {}
foreach level [dict get $result levels] {
    lappend codes [lindex $level 2]
}
check "codes of all three values" {[lsort -unique $codes] eq {-1 0 1}} $codes

# Same errors in the other order
puts "residue test: worst in the other order"
write_record $scratch/reversed.dat {3 -0.3e-3 9 0.6e-3}
set result [residue::evaluate $scratch/reversed.dat 2 16 0.8]
check "worst error 0.6 mV, reversed" {abs([dict get $result worst] - 0.6) < 0.01} [dict get $result worst]

# A negative error larger than a positive one
write_record $scratch/negative.dat {4 0.2e-3 12 -0.7e-3}
set result [residue::evaluate $scratch/negative.dat 2 16 0.8]
check "negative worst error 0.7 mV" {abs([dict get $result worst] - 0.7) < 0.01} [dict get $result worst]

# A level off by more than one LSB is a wrong level
puts "residue test: wrong level"
write_record $scratch/wrong.dat {5 2.0e-3}
set result [residue::evaluate $scratch/wrong.dat 2 16 0.8]
check "one wrong level" {[dict get $result wrong] == 1} [dict get $result wrong]
check "worst error 2 mV" {abs([dict get $result worst] - 2.0) < 0.01} [dict get $result worst]

# Gain from two levels with a known gain error
puts "residue test: gain"
proc gain_levels {gain1 gain2 code1 code2} {
    set vin1 0.15
    set vin2 -0.15
    set residue1 [expr {$gain1 * $vin1 - $code1 * 0.8}]
    set residue2 [expr {$gain2 * $vin2 - $code2 * 0.8}]
    return [dict create levels [list [list 0 $vin1 $code1 0 0 $residue1 0 0] [list 1 $vin2 $code2 0 0 $residue2 0 0]]]
}
set error_pct [residue::gain_error [gain_levels 2.002 2.002 0 0] 0.8]
check "gain error +0.1 %" {abs($error_pct - 0.1) < 1e-6} $error_pct
set error_pct [residue::gain_error [gain_levels 1.996 1.996 1 0] 0.8]
check "gain error -0.2 % across a code change" {abs($error_pct + 0.2) < 1e-6} $error_pct
check "gain with one level fails" {[catch {residue::gain_error [dict create levels [list [list 0 0.1 0 0 0 0.2 0 0]]] 0.8}]} "no error"

# Inputs that must fail
puts "residue test: bad inputs"
check "missing file fails" {[catch {residue::evaluate $scratch/none.dat 2 16 0.8}]} "no error"
foreach case {garbled.dat missing_column.dat} {
    set path [file join $root tests cases residue $case]
    check "$case fails" {[file exists $path] && [catch {residue::evaluate $path 2 16 0.8}]} "no error"
}
write_record $scratch/short.dat {} 0.4e-9 10
check "short record fails" {[catch {residue::evaluate $scratch/short.dat 2 16 0.8}]} "no error"
check "script exits non-zero on a missing file" \
    {[catch {exec tclsh [file join $root scripts residue.tcl] $scratch/none.dat 2>@1}]} "exit 0"

file delete -force $scratch
summary
