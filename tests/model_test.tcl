#!/usr/bin/env tclsh
# Stage model measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
source [file join $root tests check.tcl]

set pi [expr {acos(-1.0)}]

# Coherent sine with one spur of known size: SNDR is their power ratio
puts "model test: sine fit"
proc tone_record {count cycles amplitude spur_cycles spur offset} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$amplitude * sin(2.0 * $pi * $cycles * $n / $count + 0.4)
            + $spur * cos(2.0 * $pi * $spur_cycles * $n / $count) + $offset}]
    }
    return $values
}
set fit [model::sndr [tone_record 1024 501 0.5 37 0.0005 0.01] 501]
check "sndr 60 dB from a spur 1/1000 of the sine" {abs([dict get $fit sndr_db] - 60.0) < 0.01} [dict get $fit sndr_db]
check "fitted amplitude 0.5 V" {abs([dict get $fit amplitude] - 0.5) < 1e-6} [dict get $fit amplitude]
check "fitted offset 10 mV" {abs([dict get $fit offset] - 0.01) < 1e-6} [dict get $fit offset]
set fit [model::sndr [tone_record 1024 501 0.5 37 0.001 0.0] 501]
check "sndr 54 dB with the spur doubled" {abs([dict get $fit sndr_db] - 53.9794) < 0.01} [dict get $fit sndr_db]
set fit [model::sndr [tone_record 1024 501 0.5 37 0.0005 0.0] 500]
check "a fit at the wrong bin reads far lower" {[dict get $fit sndr_db] < 20} [dict get $fit sndr_db]
check "too few samples fail" {[catch {model::sndr {0.1 0.2 0.3} 1}]} "no error"
check "an exact sine fails" {[catch {model::sndr [tone_record 256 31 0.5 5 0.0 0.0] 31}]} "no error"
check "a garbled sample fails" {[catch {model::sndr [lreplace [tone_record 256 31 0.5 5 0.001 0.0] 7 7 x] 31}]} "no error"

# Least squares on a known line
puts "model test: least squares"
set coefficients [model::fit {{1 0} {1 1} {1 2} {1 3}} {1.0 3.0 5.0 7.0}]
check "line through 1 with slope 2" {abs([lindex $coefficients 0] - 1.0) < 1e-9 && abs([lindex $coefficients 1] - 2.0) < 1e-9} $coefficients
check "too few points fail" {[catch {model::fit {{1 0}} {1.0}}]} "no error"
check "a singular fit fails" {[catch {model::fit {{1 1} {2 2} {3 3}} {1 2 3}}]} "no error"

# Sampling record with a known delay: 40 ps plus 30 ps per volt of level
puts "model test: sampling delay"
# Logic level with 100 ps edges centred on rise and fall
proc trapezoid {time rise fall} {
    set up [expr {min(1.0, max(0.0, ($time - $rise) / 100e-12 + 0.5))}]
    set down [expr {min(1.0, max(0.0, ($fall - $time) / 100e-12 + 0.5))}]
    return [expr {1.8 * min($up, $down)}]
}

proc sampling_record {delay_ns delay_per_volt {swap 0}} {
    set sine [dict create amplitude 0.78 frequency 12.5e6 phase 0.3 start 5e-9]
    set times {}
    set phi1e {}
    set reset {}
    set bottom {}
    set summing {}
    for {set t 0.0} {$t < 330e-9} {set t [expr {$t + 20e-12}]} {
        set start [expr {5e-9 + floor(($t - 5e-9) / 25e-9) * 25e-9}]
        set phase [expr {$t - $start}]
        set edge [expr {$start + 12.5e-9}]

        # the plates lead or lag the source; the summing node sits 5 mV off
        set level [model::differential_sine 0.78 12.5e6 0.3 5e-9 $edge]
        set shift [expr {($delay_ns + $delay_per_volt * $level) * 1e-9 - 0.1e-9}]
        set e [trapezoid $phase 1e-9 12.5e-9]
        if {$swap} {
            set e [expr {1.8 - $e}]
        }
        lappend times $t
        lappend phi1e $e
        lappend reset [expr {1.8 - [trapezoid $phase 1.1e-9 12.6e-9]}]
        lappend bottom [expr {[model::differential_sine 0.78 12.5e6 0.3 5e-9 [expr {$t + $shift}]] + 0.005}]
        lappend summing 0.005
    }
    return [list [dict create time $times phi1e $phi1e reset $reset bottom $bottom summing $summing] $sine]
}
lassign [sampling_record 0.04 0.03] data sine
set delay [model::sampling_delay $data $sine 1]
check "delay 40 ps at zero level" {abs([dict get $delay sample_delay_ns] - 0.04) < 0.002} [dict get $delay sample_delay_ns]
check "delay 30 ps per volt" {abs([dict get $delay sample_delay_level] - 0.03) < 0.003} [dict get $delay sample_delay_level]
check "no square term" {abs([dict get $delay sample_delay_level2]) < 0.003} [dict get $delay sample_delay_level2]
check "no reading gain" {abs([dict get $delay reading_gain]) < 1e-3} [dict get $delay reading_gain]
lassign [sampling_record -0.04 0.0] data sine
set delay [model::sampling_delay $data $sine 1]
check "negative delay keeps its sign" {abs([dict get $delay sample_delay_ns] + 0.04) < 0.002} [dict get $delay sample_delay_ns]
lassign [sampling_record 0.04 0.03 1] data sine
check "swapped phi1e fails or reads another delay" \
    {[catch {model::sampling_delay $data $sine 1} swapped] || abs([dict get $swapped sample_delay_ns] - 0.04) > 0.01} "read 40 ps"

# Ramp hold with known delays: CS 100 ps, next stage 120 ps, offsets 1 and 1.5 mV
puts "model test: skew"
proc skew_record {cs_delay next_delay cs_offset next_offset} {
    set times {}
    set phi2ae {}
    set ramp {}
    set cs {}
    set next {}
    set slope 30e6
    set edges {30e-9 80e-9}
    for {set t 0.0} {$t < 100e-9} {set t [expr {$t + 10e-12}]} {
        set window [expr {$t < 50e-9 ? 0 : 1}]
        set edge [lindex $edges $window]
        set sign [expr {$window == 0 ? 1.0 : -1.0}]
        set value [expr {$sign * $slope * ($t - $edge)}]
        set e [trapezoid $t [expr {$edge - 17e-9}] $edge]
        set cs_value [expr {$t < $edge + $cs_delay ? $value : $sign * $slope * $cs_delay}]
        set next_value [expr {$t < $edge + $next_delay ? $value : $sign * $slope * $next_delay}]
        lappend times $t
        lappend phi2ae $e
        lappend ramp $value
        lappend cs [expr {$cs_value + $cs_offset}]
        lappend next [expr {$next_value + $next_offset}]
    }
    return [dict create time $times phi2ae $phi2ae ramp $ramp cs_held $cs next_held $next]
}
set skew [model::skew [skew_record 100e-12 120e-12 1e-3 1.5e-3]]
check "CS delay 100 ps" {abs([dict get $skew cs_delay_ns] - 0.1) < 0.002} [dict get $skew cs_delay_ns]
check "next stage delay 120 ps" {abs([dict get $skew next_delay_ns] - 0.12) < 0.002} [dict get $skew next_delay_ns]
check "next stage offset 1.5 mV" {abs([dict get $skew next_offset] - 1.5e-3) < 2e-5} [dict get $skew next_offset]
check "CS offset 1 mV" {abs([dict get $skew cs_offset] - 1e-3) < 2e-5} [dict get $skew cs_offset]
set skew [model::skew [skew_record 120e-12 100e-12 1.5e-3 1e-3]]
check "delays in the other order" {abs([dict get $skew cs_delay_ns] - 0.12) < 0.002 && abs([dict get $skew next_delay_ns] - 0.1) < 0.002} $skew
check "offsets in the other order" {abs([dict get $skew next_offset] - 1e-3) < 2e-5 && abs([dict get $skew cs_offset] - 1.5e-3) < 2e-5} $skew
set falling [skew_record 100e-12 120e-12 0 0]
dict set falling ramp [lmap value [dict get $falling ramp] {expr {-$value}}]
check "a ramp that falls first fails" {[catch {model::skew $falling}]} "no error"

# Coarse step: 1.5 ns of wake-up, 0.4 V/ns of slew, then tau 1 ns to 0.8 V
puts "model test: coarse step"
proc coarse_record {wake slew tau final} {
    set times {}
    set vc {}
    set run {}
    set release 10e-9
    set span [expr {$slew * $tau}]
    set slewing [expr {($final - $span) / $slew}]
    for {set t 0.0} {$t < 40e-9} {set t [expr {$t + 10e-12}]} {
        set elapsed [expr {$t - $release - $wake}]
        if {$elapsed <= 0} {
            set value 0.0
        } elseif {$elapsed < $slewing} {
            set value [expr {$slew * $elapsed}]
        } else {
            set value [expr {$final - $span * exp(-($elapsed - $slewing) / $tau)}]
        }
        lappend times $t
        lappend vc $value
        lappend run [expr {$t > $release ? 1.8 : 0.0}]
    }
    return [dict create time $times vc $vc run_c $run]
}
set step [model::coarse_step [coarse_record 1.5e-9 0.2e9 1e-9 0.8] 0.8]
check "slew 0.2 V/ns" {abs([dict get $step coarse_slew] - 0.2) < 0.002} [dict get $step coarse_slew]
check "wake-up 1.5 ns" {abs([dict get $step coarse_wake_ns] - 1.5) < 0.02} [dict get $step coarse_wake_ns]
check "slewing ends 0.16 V short, where the rise falls to 80 %" {abs([dict get $step coarse_span] - 0.16) < 0.01} [dict get $step coarse_span]
set step [model::coarse_step [coarse_record 0.5e-9 0.3e9 0.5e-9 0.8] 0.8]
check "slew 0.3 V/ns, wake-up 0.5 ns" {abs([dict get $step coarse_slew] - 0.3) < 0.003 && abs([dict get $step coarse_wake_ns] - 0.5) < 0.02} $step
set flat [coarse_record 1.5e-9 0.2e9 1e-9 0.8]
dict set flat vc [lmap value [dict get $flat vc] {expr {-$value}}]
check "an output that never rises fails" {[catch {model::coarse_step $flat 0.8}]} "no error"
set early [coarse_record 1.5e-9 0.2e9 1e-9 0.8]
dict set early run_c [lmap value [dict get $early run_c] {expr {0.0}}]
check "no clamp release fails" {[catch {model::coarse_step $early 0.8}]} "no error"

# Second-order approach with known decay, ring and final value
puts "model test: coarse approach"
set times {}
set values {}
for {set t 0.0} {$t < 30e-9} {set t [expr {$t + 20e-12}]} {
    lappend times $t
    lappend values [expr {$t < 10e-9 ? 0.0 : [model::coarse_trajectory [expr {($t - 10e-9) * 1e9}] 0.78 0.2 0.1 0.3 0.5 0.4]}]
}
set data [dict create time $times vc $values release 10e-9]
set approach [model::coarse_approach $data 0.8 0.2 0.1 0.3 26.5e-9]
check "decay 0.5 per ns" {abs([dict get $approach coarse_decay] - 0.5) < 0.011} [dict get $approach coarse_decay]
check "ring 0.4 rad per ns" {abs([dict get $approach coarse_ring] - 0.4) < 0.011} [dict get $approach coarse_ring]
check "final 0.78 V" {abs([dict get $approach final] - 0.78) < 0.002} [dict get $approach final]
check "a step too short to fit fails" {[catch {model::coarse_approach $data 0.8 0.2 0.1 0.3 11e-9}]} "no error"

# Agreement picks the worst level, whichever comes first
puts "model test: agreement"
proc level_pair {first second} {
    set levels [list [list 0 0.1 0 0.2 0 [expr {0.2 + 2 * $first}] 0 0] [list 1 -0.3 -1 0.2 0 [expr {0.2 + 2 * $second}] 0 0]]
    set conversions [dict create 0 [dict create code 0 vc 0.2 residue 0.2] 1 [dict create code -1 vc 0.2 residue 0.2]]
    return [list $levels $conversions]
}
lassign [level_pair 0.1e-3 -0.25e-3] levels conversions
lassign [model::agreement $levels $conversions 0.8] worst rows
check "worst difference 0.25 mV" {abs($worst - 0.25) < 1e-9} $worst
lassign [level_pair -0.25e-3 0.1e-3] levels conversions
lassign [model::agreement $levels $conversions 0.8] worst rows
check "worst difference 0.25 mV, other order" {abs($worst - 0.25) < 1e-9} $worst
set shifted [dict create 0 [dict create code 1 vc 0.2 residue [expr {0.2 - 0.8}]] 1 [dict create code -1 vc 0.2 residue 0.2]]
lassign [level_pair 0.0 0.0] levels conversions
lassign [model::agreement $levels $shifted 0.8] worst rows
check "another code with its own residue agrees" {abs($worst) < 1e-9} $worst
check "a missing model conversion fails" {[catch {model::agreement $levels [dict create 0 [dict get $conversions 0] 5 [dict get $conversions 1]] 0.8}]} "no error"
check "a level with no decision fails" {[catch {model::agreement [list [list 0 0.1 x 0 0 0 0 1]] $conversions 0.8}]} "no error"

# Figures from a log
puts "model test: figures"
set figures [model::figures "x\nratio_c1 = 1.0002\n  tau_fine_ns = 2.5e+00\nnoise = nan\n" {ratio_c1 tau_fine_ns}]
check "figures read" {[dict get $figures ratio_c1] == 1.0002 && [dict get $figures tau_fine_ns] == 2.5} $figures
check "a missing figure fails" {[catch {model::figures "ratio_c1 = 1.0\n" {ratio_c1 ratio_cs}}]} "no error"
check "a garbled figure fails" {[catch {model::figures "ratio_cs = 1.0x\n" {ratio_cs}}]} "no error"
set path [file join $root tests cases model garbled_sampling.dat]
check "a garbled sampling record fails" {[file exists $path] && [catch {model::table $path {source bottom}}]} "no error"
set path [file join $root tests cases model missing_column.dat]
check "a record without a column fails" {[file exists $path] && [catch {model::table $path {source bottom summing}}]} "no error"

summary
