#!/usr/bin/env tclsh
# Stage residue post-processor

namespace eval residue {
    variable lsb [expr {1.6 / 1024.0}]
    variable range 0.8
}

proc residue::fail {message} {
    puts stderr "residue: $message"
    exit 1
}

# Read a wrdata table with one scale column and a header of vector names
proc residue::read_table {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "data file $path holds no samples"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set names {}
    foreach name $header {
        set name [string tolower $name]
        if {[regexp {^v\((.+)\)$} $name -> node]} {
            set name $node
        } elseif {[regexp {^i\((.+)\)$} $name -> source] || [regexp {^(.+)#branch$} $name -> source]} {
            set name i_$source
        }
        lappend names $name
    }
    set width [llength $names]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "line with [llength $fields] fields, expected $width: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "unparsed field '$field' in $path"
            }
        }
        lappend rows $fields
    }
    return [list $names $rows]
}

proc residue::column {names rows name} {
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "column $name missing"
    }
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# Times where a signal crosses a level in one direction, interpolated
proc residue::crossings {times values level direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous < $level && $value >= $level}]
        set falling [expr {$previous > $level && $value <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            set fraction [expr {($level - $previous) / ($value - $previous)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# Value of a signal at a time, interpolated
proc residue::at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Mean power over a window, trapezoidal, from supply voltage and current pairs
proc residue::power {times pairs start stop} {
    set energy 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $start || $t0 >= $stop} {
            continue
        }
        set p0 0.0
        set p1 0.0
        foreach {voltage current} $pairs {
            set p0 [expr {$p0 - [lindex $voltage [expr {$i - 1}]] * [lindex $current [expr {$i - 1}]]}]
            set p1 [expr {$p1 - [lindex $voltage $i] * [lindex $current $i]}]
        }
        set energy [expr {$energy + 0.5 * ($p0 + $p1) * ($t1 - $t0)}]
    }
    return [expr {$energy / ($stop - $start)}]
}

# Judge the measured conversions of one stage run
proc residue::evaluate {path warmup measured vref} {
    variable lsb
    variable range
    lassign [read_table $path] names rows
    set times [column $names $rows time]
    foreach name {vinp vinn vchp vchn vfhp vfhn d_hi d_lo phi1 phi1e phi2a phi2ae phi2b phi2be vdda vddd i_vdda i_vddd} {
        set signal($name) [column $names $rows $name]
    }
    set logic_level [expr {0.5 * [lindex $signal(vddd) end]}]
    foreach name {phi1 phi1e phi2a phi2ae phi2b phi2be} {
        set rise($name) [crossings $times $signal($name) $logic_level rise]
        set fall($name) [crossings $times $signal($name) $logic_level fall]
    }

    # Each conversion samples at phi1e falling and ends at phi2be falling
    set samples $fall(phi1e)
    set needed [expr {$warmup + $measured}]
    if {[llength $samples] < $needed} {
        error "[llength $samples] conversions in the record, $needed needed"
    }
    set levels {}
    set worst 0.0
    set wrong 0
    for {set k $warmup} {$k < $needed} {incr k} {
        set sample [lindex $samples $k]
        set ends {}
        foreach edge $fall(phi2be) {
            if {$edge > $sample} {
                lappend ends $edge
            }
        }
        if {[llength $ends] == 0} {
            error "conversion $k has no phi2be edge"
        }
        set end [lindex $ends 0]
        set read_time [expr {$end + 3e-9}]
        set vin [expr {[at $times $signal(vinp) $sample] - [at $times $signal(vinn) $sample]}]
        set hi [expr {[at $times $signal(d_hi) $end] > $logic_level}]
        set lo [expr {[at $times $signal(d_lo) $end] > $logic_level}]
        set code [expr {$hi ? 1 : ($lo ? 0 : -1)}]
        if {$hi && !$lo} {
            set code "x"
        }
        set vc [expr {[at $times $signal(vchp) $read_time] - [at $times $signal(vchn) $read_time]}]
        set vf [expr {[at $times $signal(vfhp) $read_time] - [at $times $signal(vfhn) $read_time]}]
        set residue [expr {$vc + $vf}]
        if {$code eq "x"} {
            set error_mv 1e3
            set miss 1
        } else {
            set ideal [expr {2.0 * $vin - $code * $vref}]
            set error_mv [expr {abs($residue - $ideal) / 2.0 * 1e3}]
            set rebuilt [expr {($code * $vref + $residue) / 2.0}]
            set miss [expr {abs($rebuilt - $vin) > $lsb || abs($residue) > $range}]
        }
        if {$error_mv > $worst} {
            set worst $error_mv
        }
        incr wrong $miss
        lappend levels [list [expr {$k - $warmup}] $vin $code $vc $vf $residue $error_mv $miss]
    }

    # Gaps: early phase to its phase, and phase to the next phase
    set gaps {}
    set first [lindex $samples $warmup]
    set last [lindex $samples [expr {$needed - 1}]]
    foreach {from from_edge to to_edge} {
        phi1e fall phi1 fall   phi2ae fall phi2a fall   phi2be fall phi2b fall
        phi1 fall phi2a rise   phi2a fall phi2b rise    phi2b fall phi1 rise
    } {
        set from_edges [set ${from_edge}($from)]
        set to_edges [set ${to_edge}($to)]
        foreach edge $from_edges {
            if {$edge < $first - 1e-9 || $edge > $last + 60e-9} {
                continue
            }
            foreach next $to_edges {
                if {$next > $edge} {
                    lappend gaps [expr {$next - $edge}]
                    break
                }
            }
        }
    }
    if {[llength $gaps] == 0} {
        error "no phase gap measured"
    }
    set gaps [lsort -real $gaps]

    # Power over the measured conversions, whole periods
    set before {}
    foreach edge $rise(phi1) {
        if {$edge < $first} {
            lappend before $edge
        }
    }
    if {[llength $before] == 0} {
        error "no phi1 edge before the first measured conversion"
    }
    set start_index [expr {[llength $before] - 1}]
    set stop_index [expr {$start_index + $measured}]
    if {$stop_index >= [llength $rise(phi1)]} {
        error "the record ends before the last measured conversion"
    }
    set start [lindex $rise(phi1) $start_index]
    set stop [lindex $rise(phi1) $stop_index]
    set watts [power $times [list $signal(vdda) $signal(i_vdda) $signal(vddd) $signal(i_vddd)] $start $stop]

    return [dict create levels $levels worst $worst wrong $wrong \
        min_gap [lindex $gaps 0] max_gap [lindex $gaps end] power $watts]
}

# Stage gain from two measured levels, each corrected by its own DAC step
proc residue::gain_error {result vref} {
    set levels [dict get $result levels]
    if {[llength $levels] != 2} {
        error "gain needs exactly two measured levels, got [llength $levels]"
    }
    lassign [lindex $levels 0] -> vin1 code1 -> -> residue1
    lassign [lindex $levels 1] -> vin2 code2 -> -> residue2
    if {$code1 eq "x" || $code2 eq "x"} {
        error "a comparator gave no decision"
    }
    if {abs($vin1 - $vin2) < 0.05} {
        error "the two levels are too close for a gain figure"
    }
    set gain [expr {(($residue1 + $code1 * $vref) - ($residue2 + $code2 * $vref)) / ($vin1 - $vin2)}]
    return [expr {($gain / 2.0 - 1.0) * 100.0}]
}

# Summarise conversions counted from reset: {index vin code vc vf residue error_mv miss} each.
# A conversion is over range when its input lies beyond full scale. The first good conversion is
# the first from which every conversion in range meets the limit; the recovery error is the worst
# error of a conversion in range that follows one over range.
proc residue::limits {levels limit range} {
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

proc residue::report {result mode} {
    puts [format "%5s %10s %4s %10s %10s %10s %10s %5s" level vin_mV D vc_mV vf_mV res_mV err_mV miss]
    foreach level [dict get $result levels] {
        lassign $level index vin code vc vf residue error_mv miss
        puts [format "%5d %10.2f %4s %10.2f %10.3f %10.2f %10.4f %5d" $index [expr {$vin * 1e3}] $code \
            [expr {$vc * 1e3}] [expr {$vf * 1e3}] [expr {$residue * 1e3}] $error_mv $miss]
    }
    if {$mode ne "residue"} {
        return
    }
    puts [format "residue_err_mv = %.5f" [dict get $result worst]]
    puts [format "wrong_levels = %d" [dict get $result wrong]]
    puts [format "power_mw = %.5f" [expr {[dict get $result power] * 1e3}]]
    puts [format "min_gap_ns = %.4f" [expr {[dict get $result min_gap] * 1e9}]]
    puts [format "max_gap_ns = %.4f" [expr {[dict get $result max_gap] * 1e9}]]
}

# Command line: residue.tcl ?-gain|-limits? ?-warmup N? ?-measured N? ?-vref V? ?FILE?
if {[info exists argv0] && [file tail $argv0] eq "residue.tcl"} {
    set mode residue
    set warmup 2
    set measured 16
    set vref 0.8
    set path ""
    set arguments $argv
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -gain     { set mode gain; set warmup 1; set measured 2 }
            -limits   { set mode limits; set warmup 0; set measured 18 }
            -warmup   { set arguments [lassign $arguments warmup] }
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
    if {[catch {residue::evaluate $path $warmup $measured $vref} result]} {
        residue::fail $result
    }
    residue::report $result $mode
    if {$mode eq "limits"} {
        if {[catch {residue::limits [dict get $result levels] 0.78 $residue::range} summary]} {
            residue::fail $summary
        }
        set first [dict get $summary first_good]
        if {$first eq ""} {
            puts "residue: no conversion in range meets 0.78 mV from some point on"
        }

        # Conversions count from one after reset
        puts [format "first_good_conversion = %d" [expr {$first eq "" ? -1 : $first + 1}]]
        puts [format "recovery_err_mv = %.5f" [dict get $summary recovery_worst]]
        puts [format "settled_err_mv = %.5f" [dict get $summary worst_after]]
        puts [format "over_range_conversions = %d" [dict get $summary over_count]]
    }
    if {$mode eq "gain"} {
        if {[catch {residue::gain_error $result $vref} error_pct]} {
            residue::fail $error_pct
        }
        puts [format "gain_err_pct = %.5f" $error_pct]
    }
}
