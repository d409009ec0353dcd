#!/usr/bin/env tclsh
# Stage model benches

set model_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_root scripts residue.tcl]

namespace eval model {
    variable root $::model_root
    variable dir ""
    variable vref 0.8
}

proc model::fail {message} {
    puts stderr "model: $message"
    exit 1
}

# Read a text file whole
proc model::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc model::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Deck lines with every $ROOT include written out in place
proc model::expand {path} {
    variable root
    set lines {}
    foreach line [split [slurp $path] "\n"] {
        if {[regexp {^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$} $line -> relative]} {
            lappend lines "* from $relative"
            lappend lines {*}[expand [file join $root $relative]]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Write a runnable deck from a bench deck: its title, the corner's header and the
# cells, then its body. Overrides replace .param lines by name; a control block, when
# given, replaces the deck's own; extra lines go before quit; edits map exact text.
proc model::write_deck {name source {overrides {}} {control ""} {extra {}} {edits {}}} {
    variable dir
    set lines [expand $source]
    foreach {old new} $edits {
        set found 0
        set lines [lmap line $lines {
            if {[string first $old $line] >= 0} {
                incr found
            }
            string map [list $old $new] $line
        }]
        if {!$found} {
            error "deck $source has no text '$old'"
        }
    }
    set title [lindex $lines 0]
    set body {}
    set inside 0
    set seen {}
    foreach line [lrange $lines 1 end] {
        set lower [string tolower [string trim $line]]
        if {$control ne "" && $lower eq ".control"} {
            set inside 1
            continue
        }
        if {$inside} {
            if {$lower eq ".endc"} {
                set inside 0
                lappend body {*}[split [string trimright $control] "\n"]
            }
            continue
        }
        if {$lower eq ".end"} {
            continue
        }
        if {[regexp {^\.param\s+(\w+)\s*=} $line -> parameter] && [dict exists $overrides $parameter]} {
            set line ".param $parameter = [dict get $overrides $parameter]"
            lappend seen $parameter
        }
        if {[llength $extra] && $lower eq "quit"} {
            lappend body {*}$extra
        }
        lappend body $line
    }
    foreach parameter [dict keys $overrides] {
        if {[lsearch -exact $seen $parameter] < 0} {
            error "deck $source has no .param $parameter"
        }
    }
    set text "$title\n.include \"$::env(SIGNOFF_HEADER)\"\n.include \"$::env(SIGNOFF_NETLIST)\"\n"
    append text [join $body "\n"] "\n.end\n"
    spit [file join $dir $name.sp] $text
    return [file join $dir $name.sp]
}

# Run one deck in the bench folder; a failed run stops the bench
proc model::simulate {name} {
    variable dir
    set start [clock milliseconds]
    set log [file join $dir $name.log]
    puts "model: simulating $name"
    flush stdout
    if {[catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1} message]} {
        error "ngspice failed on $name (see $log): [string range $message 0 200]"
    }
    set text [slurp $log]
    foreach pattern {{(?n)^Error[: ]} {(?n)^\s*Error on line} {simulation\(s\) aborted} {(?n)^ERROR}} {
        if {[regexp $pattern $text match]} {
            error "ngspice reported an error on $name (see $log)"
        }
    }
    puts [format "model: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $text
}

# Figures printed as "name = number", last one wins; names must all be present
proc model::figures {text names} {
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "figure $name not printed"
        }
    }
    return $result
}

# Least squares for y = sum of coefficient times basis, by normal equations
proc model::fit {rows values} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "[llength $rows] points for $size coefficients"
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set matrix($i,$j) 0.0
        }
    }
    foreach row $rows value $values {
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set matrix($i,$size) [expr {$matrix($i,$size) + [lindex $row $i] * $value}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs($matrix($i,$column)) > abs($matrix($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($matrix($pivot,$column)) < 1e-30} {
            error "singular fit"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $matrix($column,$j)
            set matrix($column,$j) $matrix($pivot,$j)
            set matrix($pivot,$j) $swap
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} continue
            set factor [expr {$matrix($i,$column) / $matrix($column,$column)}]
            for {set j $column} {$j <= $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($column,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {$matrix($i,$size) / $matrix($i,$i)}]
    }
    return $result
}

# Time and the named columns of a wrdata table
proc model::table {path names} {
    lassign [residue::read_table $path] header rows
    set result [dict create time [residue::column $header $rows time]]
    foreach name $names {
        dict set result $name [residue::column $header $rows $name]
    }
    return $result
}

proc model::differential_sine {amplitude frequency phase start time} {
    set pi [expr {acos(-1.0)}]
    if {$time < $start} {
        return [expr {$amplitude * sin($phase)}]
    }
    return [expr {$amplitude * sin(2.0 * $pi * $frequency * ($time - $start) + $phase)}]
}

# Sampling delay against level. The fine plates hold the charge of the instant at which
# the summing-node reset switch opens, taken as its gate drive (reset_b) crossing half the
# supply, so the held value is plates minus summing node there. The held value is fitted as
# the sine at the phi1e edge, moved by slope times delay(level) = d0 + d1 v + d2 v^2, plus a
# gain and an offset of the reading, which the delay must not absorb. The first conversions
# are skipped while the bias and the boot switches settle.
proc model::sampling_delay {data sine warmup} {
    dict with sine {}
    set times [dict get $data time]
    set top [lindex [lsort -real [dict get $data phi1e]] end]
    set phi1e [residue::crossings $times [dict get $data phi1e] [expr {0.5 * $top}] fall]
    set opens [residue::crossings $times [dict get $data reset] [expr {0.5 * $top}] rise]
    if {[llength $phi1e] < $warmup + 6} {
        error "sampling record has [llength $phi1e] phi1e edges, [expr {$warmup + 6}] needed"
    }
    set rows {}
    set differences {}
    foreach edge [lrange $phi1e $warmup end] {
        set open {}
        foreach candidate $opens {
            if {$candidate > $edge} {
                set open $candidate
                break
            }
        }
        if {$open eq "" || $open - $edge > 1e-9} {
            error "the summing node does not open within 1 ns of phi1e at $edge"
        }
        set held [expr {[residue::at $times [dict get $data bottom] $open] - [residue::at $times [dict get $data summing] $open]}]
        set level [differential_sine $amplitude $frequency $phase $start $edge]
        set slope [expr {([differential_sine $amplitude $frequency $phase $start [expr {$edge + 1e-12}]] - $level) / 1e-3}]
        lappend rows [list $level 1.0 $slope [expr {$slope * $level}] [expr {$slope * $level * $level}]]
        lappend differences [expr {$held - $level}]
    }
    lassign [fit $rows $differences] gain offset d0 d1 d2
    set residual 0.0
    foreach row $rows difference $differences {
        set fitted 0.0
        foreach term $row coefficient [list $gain $offset $d0 $d1 $d2] {
            set fitted [expr {$fitted + $term * $coefficient}]
        }
        set residual [expr {$residual + ($difference - $fitted) ** 2}]
    }
    return [dict create sample_delay_ns $d0 sample_delay_level $d1 sample_delay_level2 $d2 \
        reading_gain $gain reading_offset $offset points [llength $rows] \
        residual_mv [expr {sqrt($residual / [llength $rows]) * 1e3}]]
}

# Delay and offset of a held value against a ramp that rises in the last window but one and
# falls in the last
proc model::ramp_hold {data column} {
    set times [dict get $data time]
    set top [lindex [lsort -real [dict get $data phi2ae]] end]
    set edges [residue::crossings $times [dict get $data phi2ae] [expr {0.5 * $top}] fall]
    if {[llength $edges] < 2} {
        error "fewer than two phi2ae edges in the skew record"
    }
    set result {}
    foreach edge [lrange $edges end-1 end] {
        set ramp [residue::at $times [dict get $data ramp] $edge]
        set slope [expr {([residue::at $times [dict get $data ramp] [expr {$edge + 0.1e-9}]] - [residue::at $times [dict get $data ramp] [expr {$edge - 0.1e-9}]]) / 0.2e-9}]
        set held [residue::at $times [dict get $data $column] [expr {$edge + 2e-9}]]
        lappend result [list [expr {$held - $ramp}] $slope]
    }
    lassign $result rise fall
    lassign $rise difference_rise slope_rise
    lassign $fall difference_fall slope_fall
    if {$slope_rise <= 0 || $slope_fall >= 0} {
        error "the skew ramp must rise in its first window and fall in its second"
    }
    set delay [expr {($difference_rise - $difference_fall) / ($slope_rise - $slope_fall)}]
    set offset [expr {$difference_rise - $slope_rise * $delay}]
    return [list [expr {$delay * 1e9}] $offset]
}

proc model::skew {data} {
    lassign [ramp_hold $data cs_held] cs_delay cs_offset
    lassign [ramp_hold $data next_held] next_delay next_offset
    return [dict create cs_delay_ns $cs_delay next_delay_ns $next_delay next_offset $next_offset cs_offset $cs_offset]
}

# Coarse slew and wake-up from a full-scale step: the mean rise between 20 and 60 % of the
# target, and where that line crosses zero after the clamp release. Slewing ends where the
# rise falls below 80 % of the slew rate.
proc model::coarse_step {data target} {
    set times [dict get $data time]
    set values [dict get $data vc]
    set top [lindex [lsort -real [dict get $data run_c]] end]
    set release {}
    foreach edge [residue::crossings $times [dict get $data run_c] [expr {0.5 * $top}] rise] {
        if {$edge > 2e-9} {
            set release $edge
            break
        }
    }
    if {$release eq ""} {
        error "no clamp release in the coarse step"
    }
    set low {}
    set high {}
    foreach t [residue::crossings $times $values [expr {0.2 * $target}] rise] {
        if {$t > $release} {
            set low $t
            break
        }
    }
    foreach t [residue::crossings $times $values [expr {0.6 * $target}] rise] {
        if {$t > $release} {
            set high $t
            break
        }
    }
    if {$low eq "" || $high eq "" || $high <= $low} {
        error "the coarse output does not rise through 20 and 60 % of its target"
    }
    set slew [expr {0.4 * $target / ($high - $low)}]
    set start [expr {$low - 0.2 * $target / $slew}]
    set linear $high
    for {set t $high} {$t < $release + 15e-9} {set t [expr {$t + 0.05e-9}]} {
        set slope [expr {([residue::at $times $values [expr {$t + 0.05e-9}]] - [residue::at $times $values $t]) / 0.05e-9}]
        if {$slope < 0.8 * $slew} {
            set linear $t
            break
        }
    }
    return [dict create coarse_slew [expr {$slew * 1e-9}] coarse_wake_ns [expr {max(0.0, ($start - $release) * 1e9)}] \
        release $release coarse_span [expr {$target - [residue::at $times $values $linear]}]]
}

# Coarse output of the model: slewing until the error is span, then a second-order approach
# with decay sigma and ring frequency omega (per ns). Time from the clamp release.
proc model::coarse_trajectory {elapsed_ns target slew span wake sigma omega} {
    set t [expr {$elapsed_ns - $wake}]
    if {$t <= 0} {
        return 0.0
    }
    set direction [expr {$target < 0 ? -1.0 : 1.0}]
    set slewing 0.0
    set initial $target
    set rate 0.0
    if {$direction * $target > $span} {
        set slewing [expr {($direction * $target - $span) / $slew}]
        if {$t < $slewing} {
            return [expr {$direction * $slew * $t}]
        }
        set initial [expr {$direction * $span}]
        set rate [expr {$direction * $slew}]
    }

    # The error leaves slewing with the slew rate as its slope
    set t [expr {$t - $slewing}]
    if {$omega > 1e-6} {
        set error [expr {exp(-$sigma * $t) * ($initial * cos($omega * $t) + ($sigma * $initial - $rate) / $omega * sin($omega * $t))}]
    } else {
        set error [expr {exp(-$sigma * $t) * ($initial + ($sigma * $initial - $rate) * $t)}]
    }
    return [expr {$target - $error}]
}

# Decay, ring frequency and final value of the coarse approach, fitted to the full-scale
# step from the clamp release to the end of its phase: a coarse grid, then a finer one. The
# last 3 ns weigh four times as much, because CS and the next stage take vc there.
proc model::coarse_approach {data target slew span wake end} {
    set times [dict get $data time]
    set values [dict get $data vc]
    set release [dict get $data release]
    set points {}
    set total 0.0
    for {set t [expr {$release + $wake * 1e-9}]} {$t < $end} {set t [expr {$t + 0.2e-9}]} {
        set weight [expr {$t > $end - 3e-9 ? 4.0 : 1.0}]
        lappend points [expr {($t - $release) * 1e9}] [residue::at $times $values $t] $weight
        set total [expr {$total + $weight}]
    }
    if {[llength $points] < 20} {
        error "the coarse step is too short to fit"
    }
    set best [list 0.6 0.6 $target]
    set best_error Inf
    foreach {step count} {0.06 20 0.01 6} {
        lassign $best sigma_centre omega_centre final_centre
        for {set i -$count} {$i <= $count} {incr i} {
            set sigma [expr {$sigma_centre + $step * $i}]
            if {$sigma <= 0} continue
            for {set j -$count} {$j <= $count} {incr j} {
                set omega [expr {$omega_centre + $step * $j}]
                if {$omega < 0} continue
                for {set k -5} {$k <= 5} {incr k} {
                    set final [expr {$final_centre * (1.0 + $step / 6.0 * $k)}]
                    set sum 0.0
                    foreach {elapsed value weight} $points {
                        set sum [expr {$sum + $weight * ([coarse_trajectory $elapsed $final $slew $span $wake $sigma $omega] - $value) ** 2}]
                    }
                    if {$sum < $best_error} {
                        set best_error $sum
                        set best [list $sigma $omega $final]
                    }
                }
            }
        }
    }
    lassign $best sigma omega final
    return [dict create coarse_decay $sigma coarse_ring $omega final $final \
        residual_mv [expr {sqrt($best_error / $total) * 1e3}]]
}

# Fine step after the clamp release: the kick that the output starts from, and the wake-up,
# which is the time to fall to 1/e of the kick's distance from the final value, less tau
proc model::fine_step {data tau_ns} {
    set times [dict get $data time]
    set values [dict get $data vf]
    set top [lindex [lsort -real [dict get $data run_f]] end]
    set release [lindex [residue::crossings $times [dict get $data run_f] [expr {0.5 * $top}] rise] 0]
    if {$release eq ""} {
        error "no clamp release in the fine step"
    }
    set end ""
    foreach edge [residue::crossings $times [dict get $data phi2be] [expr {0.5 * $top}] fall] {
        if {$edge > $release} {
            set end $edge
            break
        }
    }
    if {$end eq ""} {
        error "no phi2be edge after the fine clamp release"
    }
    set kick [residue::at $times $values $release]
    set read [expr {$end - 0.1e-9}]
    set final [residue::at $times $values $read]
    set distance [expr {abs($kick - $final)}]
    set wake 0.0
    if {$distance > 1e-4} {
        for {set t $release} {$t < $read} {set t [expr {$t + 0.02e-9}]} {
            if {abs([residue::at $times $values $t] - $final) < $distance * exp(-1.0)} {
                set wake [expr {max(0.0, ($t - $release) * 1e9 - $tau_ns)}]
                break
            }
        }
    }
    return [dict create fine_kick $kick fine_wake_ns $wake vf_read $final read_ns [expr {($read - $release) * 1e9}]]
}

# Block runs at this corner, into a parameter dictionary; with_noise is the lowest
# frequency of the noise term in Hz, or empty for a noiseless model
proc model::block_runs {with_noise {with_delay 1}} {
    variable root
    variable dir
    variable vref
    set parameters [dict create vref $vref]

    # Loop gains, and the fine loop's time constant
    write_deck stability [file join $root benches stability.sp]
    set loops [figures [simulate stability] {loop_gain_coarse_db loop_dc_fine_db tau_fine_ns}]
    dict set parameters coarse_loop_gain [expr {pow(10.0, [dict get $loops loop_gain_coarse_db] / 20.0)}]
    dict set parameters fine_loop_gain [expr {pow(10.0, [dict get $loops loop_dc_fine_db] / 20.0)}]
    dict set parameters fine_tau_ns [dict get $loops tau_fine_ns]

    # Capacitor ratios of the fine core
    write_deck fine_ratio [file join $root benches fine_ratio.sp]
    set ratios [figures [simulate fine_ratio] {ratio_c1 ratio_cs}]
    dict set parameters ratio_c1 [dict get $ratios ratio_c1]
    dict set parameters ratio_cs [dict get $ratios ratio_cs]

    # Sub-ADC thresholds
    write_deck threshold [file join $root benches threshold.sp]
    set thresholds [figures [simulate threshold] {threshold_hi_mv threshold_lo_mv threshold_clipped threshold_bad_measures}]
    if {[dict get $thresholds threshold_clipped] != 0 || [dict get $thresholds threshold_bad_measures] != 0} {
        error "threshold search clipped or lost a measure"
    }
    dict set parameters threshold_hi [expr {[dict get $thresholds threshold_hi_mv] / 1e3}]
    dict set parameters threshold_lo [expr {[dict get $thresholds threshold_lo_mv] / 1e3}]

    # Coarse step and fine offset in each opamp's MDAC
    set control {.save v(xfine.run_f) v(xcoarse.phi2ae)
.control
set num_threads=1
run
let vc = v(xcoarse.vcp) - v(xcoarse.vcn)
let run_c = v(xcoarse.run_c)
let vf = v(xfine.vfp) - v(xfine.vfn)
let run_f = v(xfine.run_f)
let phi2be = v(xfine.phi2be)
let phi2ae = v(xcoarse.phi2ae)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat vc run_c vf run_f phi2be phi2ae
quit
.endc}
    write_deck wakeup [file join $root benches wakeup.sp] {} $control
    simulate wakeup
    set steps [table [file join $dir wakeup.dat] {vc run_c vf run_f phi2be phi2ae}]

    # The coarse MDAC of the wakeup bench steps to vc = 0.8 V and is read until phi2ae falls
    set static [expr {[dict get $parameters coarse_loop_gain] / (1.0 + [dict get $parameters coarse_loop_gain])}]
    set coarse [coarse_step $steps [expr {$vref * $static}]]
    dict set steps release [dict get $coarse release]
    set end ""
    foreach edge [residue::crossings [dict get $steps time] [dict get $steps phi2ae] [expr {0.5 * $::env(SIGNOFF_VDD)}] fall] {
        if {$edge > [dict get $coarse release]} {
            set end $edge
            break
        }
    }
    if {$end eq ""} {
        error "no phi2ae edge after the coarse clamp release"
    }
    set approach [coarse_approach $steps [expr {$vref * $static}] [dict get $coarse coarse_slew] \
        [dict get $coarse coarse_span] [dict get $coarse coarse_wake_ns] $end]
    foreach name {coarse_slew coarse_span coarse_wake_ns} {
        dict set parameters $name [dict get $coarse $name]
    }
    dict set parameters coarse_decay [dict get $approach coarse_decay]
    dict set parameters coarse_ring [dict get $approach coarse_ring]
    dict set parameters coarse_compression [expr {($static - [dict get $approach final] / $vref) / ($vref * $vref)}]
    puts [format "model: coarse step fit residual %.2f mV rms" [dict get $approach residual_mv]]
    set fine [fine_step $steps [dict get $parameters fine_tau_ns]]
    dict set parameters fine_wake_ns [dict get $fine fine_wake_ns]
    dict set parameters fine_kick [dict get $fine fine_kick]

    # The wakeup bench's fine MDAC holds 0.35 V with D = +1 and vc = -0.095 V on CS. Its
    # offset is what the read value needs beyond the static value and the kick's tail.
    set loop [expr {[dict get $parameters fine_loop_gain] / (1.0 + [dict get $parameters fine_loop_gain])}]
    set static [expr {((1.0 + [dict get $parameters ratio_c1]) * 0.35 - [dict get $parameters ratio_c1] * $vref
        + [dict get $parameters ratio_cs] * 0.095) * $loop}]
    set tail [expr {exp(-max(0.0, [dict get $fine read_ns] - [dict get $fine fine_wake_ns]) / [dict get $parameters fine_tau_ns])}]
    set settled [expr {([dict get $fine vf_read] - [dict get $fine fine_kick] * $tail) / (1.0 - $tail)}]
    dict set parameters fine_offset [expr {$settled - $static}]

    # Sampling delay and vc skew. The delay is fitted after 13 conversions, once the held
    # input has stopped drifting; with static levels it has no effect, so a run for the
    # skew alone takes 4 conversions and leaves the delay at zero.
    set sine [dict create amplitude 0.78 frequency 12.5e6 phase 0.3 start 5e-9]
    set conversions [expr {$with_delay ? 21 : 4}]
    write_deck sampling [file join $root benches model_sampling.sp] [dict create amplitude [dict get $sine amplitude] \
        fin [dict get $sine frequency] phase [dict get $sine phase] conversions $conversions]
    simulate sampling
    set record [table [file join $dir sampling.dat] {source bottom summing phi1e reset phi2ae ramp cs_held next_held}]
    if {$with_delay} {
        set delay [sampling_delay $record $sine 13]
        foreach name {sample_delay_ns sample_delay_level sample_delay_level2} {
            dict set parameters $name [dict get $delay $name]
        }
        puts [format "model: sampling fit over %d conversions, reading gain %.5f, offset %.3f mV, residual %.3f mV rms" \
            [dict get $delay points] [dict get $delay reading_gain] [expr {[dict get $delay reading_offset] * 1e3}] \
            [dict get $delay residual_mv]]
    } else {
        puts "model: static levels, so the sampling delay is not measured and stays at zero"
    }
    set skew [skew $record]
    foreach name {cs_delay_ns next_delay_ns next_offset} {
        dict set parameters $name [dict get $skew $name]
    }

    # Noise estimate, input-referred, from the lowest frequency that a record of the SNDR
    # bench resolves. Slower noise is a drift within one record, which the sine fit's offset
    # takes, and at the hot corners the noise bench's replica reset path sets it.
    dict set parameters noise_rms 0.0
    if {$with_noise ne ""} {
        set lowest [format %.6gk [expr {$with_noise / 1e3}]]
        write_deck noise [file join $root benches noise.sp] {} "" {} [list "dec 20 1k 10g" "dec 20 $lowest 10g"]
        set noise [figures [simulate noise] {noise_mv noise_gain_from_input}]
        if {abs([dict get $noise noise_gain_from_input] - 2.0) > 0.05} {
            error "noise bench gain from the input is [dict get $noise noise_gain_from_input], not 2"
        }
        dict set parameters noise_rms [expr {[dict get $noise noise_mv] / 1e3}]
    }
    return $parameters
}

proc model::write_parameters {path parameters} {
    set text ""
    dict for {name value} $parameters {
        append text [format "%s %.12g\n" $name $value]
    }
    spit $path $text
    puts "model: parameters at $::env(SIGNOFF_CORNER)"
    dict for {name value} $parameters {
        puts [format "  %-22s %.6g" $name $value]
    }
}

# Compile and run the model with one bench
proc model::icarus {bench plusargs} {
    variable root
    variable dir
    set binary [file join $dir $bench.vvp]
    if {[catch {exec iverilog -g2012 -o $binary [file join $root model stage_model.sv] [file join $root model $bench.sv]} message]} {
        error "iverilog failed on $bench: $message"
    }
    if {[catch {exec vvp -n $binary {*}$plusargs} output]} {
        error "vvp failed on $bench: [string range $output 0 400]"
    }
    return $output
}

# Events for the replay bench from a stage record: the input on a 0.1 ns grid, every edge
proc model::stage_events {stage edges path} {
    set times [dict get $stage time]
    set text ""
    set events {}
    set supply [lindex [dict get $stage vddd] end]
    foreach name {phi1 phi1e phi2a phi2ae phi2b phi2be} {
        foreach edge [residue::crossings $times [dict get $stage $name] [expr {0.5 * $supply}] rise] {
            lappend events [list [expr {$edge * 1e9}] $name 1]
        }
        foreach edge [residue::crossings $times [dict get $stage $name] [expr {0.5 * $supply}] fall] {
            lappend events [list [expr {$edge * 1e9}] $name 0]
        }
    }
    set edge_times [dict get $edges time]
    foreach name {en_c run_c en_f run_f strobe} {
        foreach edge [residue::crossings $edge_times [dict get $edges $name] [expr {0.5 * $supply}] rise] {
            lappend events [list [expr {$edge * 1e9}] $name 1]
        }
        foreach edge [residue::crossings $edge_times [dict get $edges $name] [expr {0.5 * $supply}] fall] {
            lappend events [list [expr {$edge * 1e9}] $name 0]
        }
    }
    set stop [lindex $times end]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 0.1e-9}]} {
        set vin [expr {[residue::at $times [dict get $stage vinp] $t] - [residue::at $times [dict get $stage vinn] $t]}]
        lappend events [list [expr {$t * 1e9}] vin $vin]
    }
    foreach event [lsort -real -index 0 $events] {
        append text [format "%.6f %s %.9f\n" {*}$event]
    }
    spit $path $text
}

# Per-level difference of input-referred residue error, model against transistors
proc model::agreement {levels conversions vref} {
    if {[llength $conversions] < [llength $levels]} {
        error "[llength $conversions] model conversions for [llength $levels] levels"
    }
    set rows {}
    set worst 0.0
    foreach level $levels {
        lassign $level index vin code vc vf residue error_mv
        if {$code eq "x"} {
            error "level $index has no transistor decision"
        }
        if {![dict exists $conversions $index]} {
            error "no model conversion for level $index"
        }
        set model [dict get $conversions $index]
        set model_code [dict get $model code]
        set model_error [expr {([dict get $model residue] - (2.0 * $vin - $model_code * $vref)) / 2.0 * 1e3}]
        set transistor_error [expr {($residue - (2.0 * $vin - $code * $vref)) / 2.0 * 1e3}]
        set difference [expr {abs($model_error - $transistor_error)}]
        if {$difference > $worst} {
            set worst $difference
        }
        lappend rows [list $index $vin $code $model_code $vc [dict get $model vc] $transistor_error $model_error $difference]
    }
    return [list $worst $rows]
}

# Model conversions matched to the stage's measured levels by time
proc model::match_conversions {output stage warmup measured} {
    set times [dict get $stage time]
    set supply [lindex [dict get $stage vddd] end]
    set samples [residue::crossings $times [dict get $stage phi1e] [expr {0.5 * $supply}] fall]
    set list {}
    foreach line [split $output "\n"] {
        if {[regexp {^conversion (\d+) time (\S+) held (\S+) d_hi (\d) d_lo (\d) vc (\S+) vf (\S+) residue (\S+)$} $line -> k at held high low vc vf residue]} {
            lappend list [list $at $held [expr {$high + $low - 1}] $vc $vf $residue]
        }
    }
    set result {}
    for {set k 0} {$k < $measured} {incr k} {
        set sample [expr {[lindex $samples [expr {$warmup + $k}]] * 1e9}]
        foreach conversion $list {
            lassign $conversion at held code vc vf residue
            if {$at > $sample} {
                dict set result $k [dict create held $held code $code vc $vc vf $vf residue $residue]
                break
            }
        }
    }
    return $result
}

# Coherent three-parameter sine fit at a known frequency: SNDR from the residual
proc model::sndr {values cycles} {
    set count [llength $values]
    if {$count < 16} {
        error "$count samples are too few for a sine fit"
    }
    set pi [expr {acos(-1.0)}]
    set rows {}
    for {set n 0} {$n < $count} {incr n} {
        set angle [expr {2.0 * $pi * $cycles * $n / $count}]
        lappend rows [list [expr {cos($angle)}] [expr {sin($angle)}] 1.0]
    }
    lassign [fit $rows $values] a b c
    set residual 0.0
    foreach row $rows value $values {
        set fitted [expr {$a * [lindex $row 0] + $b * [lindex $row 1] + $c}]
        set residual [expr {$residual + ($value - $fitted) ** 2}]
    }
    set signal [expr {($a * $a + $b * $b) / 2.0}]
    set noise [expr {$residual / $count}]
    if {$noise <= 1e-20 * $signal} {
        error "the record fits a sine exactly, which no quantised output can"
    }
    return [dict create sndr_db [expr {10.0 * log10($signal / $noise)}] amplitude [expr {sqrt($a * $a + $b * $b)}] \
        offset $c noise_rms [expr {sqrt($noise)}]]
}

# Model bench: block runs, the transistor stage, and the model on the same levels
proc model::run_agreement {} {
    variable root
    variable dir
    variable vref
    set parameters [block_runs "" 0]
    write_parameters [file join $dir stage_model.params] $parameters

    # The stage exactly as its own bench runs it, with the enables also written out
    write_deck stage [file join $root benches stage.sp] {} "" [list "let en_c = v(xdut.en_c)" \
        "let run_c = v(xdut.run_c)" "let en_f = v(xdut.en_f)" "let run_f = v(xdut.run_f)" \
        "let strobe = v(xdut.strobe)" "wrdata edges.dat en_c run_c en_f run_f strobe"]
    set deck [slurp [file join $dir stage.sp]]
    regsub {(?n)^\.control$} $deck ".save v(xdut.en_c) v(xdut.run_c) v(xdut.en_f) v(xdut.run_f) v(xdut.strobe)\n.control" deck
    spit [file join $dir stage.sp] $deck
    simulate stage
    set result [residue::evaluate [file join $dir stage.dat] 2 16 $vref]
    residue::report $result residue
    set stage [table [file join $dir stage.dat] {vinp vinn phi1 phi1e phi2a phi2ae phi2b phi2be vddd}]
    set edges [table [file join $dir edges.dat] {en_c run_c en_f run_f strobe}]

    # Model on the stage's own input and edges, noiseless
    stage_events $stage $edges [file join $dir events.txt]
    set output [icarus replay_bench [list +events=[file join $dir events.txt] \
        +stage_params=[file join $dir stage_model.params] +stage_noiseless]]
    set conversions [match_conversions $output $stage 2 16]
    lassign [agreement [dict get $result levels] $conversions $vref] worst rows
    puts [format "%5s %9s %3s %3s %10s %10s %10s %10s %9s" level vin_mV D Dm vc_mV vcm_mV err_mV errm_mV diff_mV]
    foreach row $rows {
        lassign $row index vin code model_code vc model_vc transistor_error model_error difference
        puts [format "%5d %9.2f %3s %3s %10.3f %10.3f %10.4f %10.4f %9.4f" $index [expr {$vin * 1e3}] $code \
            $model_code [expr {$vc * 1e3}] [expr {$model_vc * 1e3}] $transistor_error $model_error $difference]
    }
    puts [format "agreement_mv = %.5f" $worst]
}

# SNDR bench: block runs, then the model with its noise on a near-Nyquist coherent sine
proc model::run_sndr {} {
    variable dir
    set samples 2048
    set cycles 1003
    set parameters [block_runs [expr {20e6 / $samples}]]
    write_parameters [file join $dir stage_model.params] $parameters
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        set seed [expr {$::env(SIGNOFF_SEED) + 1}]
    }
    set frequency [expr {$cycles * 20.0 / $samples}]
    set output [icarus sndr_bench [list +stage_params=[file join $dir stage_model.params] +stage_seed=$seed \
        +samples=$samples +frequency_mhz=$frequency +amplitude=0.76]]
    set values {}
    set kept {}
    foreach line [split $output "\n"] {
        if {[regexp {^sample (\d+) (\S+) (\S+)$} $line -> index held value]} {
            lappend values $value
            lappend kept $line
        }
    }
    if {[llength $values] != $samples} {
        error "the model gave [llength $values] samples of $samples"
    }

    # Keep the record for the datasheet's spectrum
    set channel [open [file join $dir samples.txt] w]
    puts $channel [join $kept "\n"]
    close $channel
    set fit [sndr $values $cycles]
    puts [format "model: %d samples, %d cycles at %.6f MHz, amplitude %.4f V, noise %.3f mV rms, seed %d" \
        $samples $cycles $frequency [dict get $fit amplitude] [expr {[dict get $parameters noise_rms] * 1e3}] $seed]
    puts [format "sndr_db = %.4f" [dict get $fit sndr_db]]
    puts [format "enob_bits = %.4f" [expr {([dict get $fit sndr_db] - 1.76) / 6.02}]]
}

# Command line: model.tcl agreement|sndr|parameters, inside a signoff command bench
if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    set mode [lindex $argv 0]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            model::fail "$name unset; run this through signoff"
        }
    }
    set model::dir $env(SIGNOFF_DIR)
    cd $model::dir

    # ngspice reads its settings from the run folder
    model::spit [file join $model::dir .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    switch -- $mode {
        agreement { set status [catch {model::run_agreement} message] }
        sndr      { set status [catch {model::run_sndr} message] }
        parameters {
            set status [catch {model::write_parameters [file join $model::dir stage_model.params] [model::block_runs [expr {20e6 / 2048}]]} message]
        }
        default   { model::fail "usage: model.tcl agreement|sndr|parameters" }
    }
    if {$status} {
        model::fail $message
    }
}
