# Datasheet plots

namespace eval plots {
    variable vref_mv 800.0
    variable full_scale 0.8
    variable rate_mhz 20.0
}

proc plots::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc plots::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A finite decimal number: string is double also takes nan and inf, which ngspice can print
proc plots::number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# Signed residue error of each level in a stage bench post log: level, vin_mV, D, signed and printed error
# err_mV in the log is a magnitude, so the sign comes from res_mV against 2·Vin − D·Vref.
# res_mV has two decimals, which bounds the agreement of the two to 0.005 mV.
proc plots::residue_levels {path} {
    variable vref_mv
    if {![file readable $path]} {
        error "$path is missing"
    }
    set header 0
    set levels {}
    set line_number 0
    foreach line [split [slurp $path] "\n"] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {level vin_mV D vc_mV vf_mV res_mV err_mV miss}} {
            set header 1
            continue
        }
        if {!$header || ![regexp {^\s*-?\d+\s} $line]} {
            continue
        }
        if {[llength $fields] != 8} {
            error "$path line $line_number has [llength $fields] fields, not 8"
        }
        foreach field $fields {
            if {![number $field]} {
                error "$path line $line_number has a field that is not a number ($field)"
            }
        }
        lassign $fields level vin code - - residue magnitude -
        if {$code ni {-1 0 1}} {
            error "$path line $line_number has a code of $code"
        }
        set signed [expr {($residue - (2.0 * $vin - $code * $vref_mv)) / 2.0}]
        if {abs(abs($signed) - $magnitude) > 0.005} {
            error [format "%s level %s: the signed error %.4f mV disagrees with err_mV %s" $path $level $signed $magnitude]
        }
        lappend levels [list $level $vin $code $signed $magnitude]
    }
    if {!$header} {
        error "$path has no level table"
    }
    if {[llength $levels] == 0} {
        error "$path has no level in its table"
    }
    return $levels
}

# Output of the sndr bench: one line "sample index held_V output_V" per conversion
proc plots::sndr_samples {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set values {}
    set line_number 0
    foreach line [split [slurp $path] "\n"] {
        incr line_number
        if {![regexp {^sample\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields - index held value
        if {[llength $fields] != 4 || ![string is integer -strict $index] || ![number $held] || ![number $value]} {
            error "$path line $line_number is garbled"
        }
        if {$index != [llength $values]} {
            error "$path line $line_number holds sample $index where [llength $values] was due"
        }
        lappend values $value
    }
    set count [llength $values]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "$path holds $count samples, not a power of two of at least 64"
    }
    return $values
}

# Spectrum in dBFS of a coherently sampled record, bins 0 to N/2, no window
proc plots::spectrum {values} {
    variable full_scale
    variable rate_mhz
    set count [llength $values]
    set bits [expr {int(round(log($count) / log(2)))}]

    # Load in bit-reversed order
    for {set k 0} {$k < $count} {incr k} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($k >> $bit) & 1)}]
        }
        set re($reversed) [lindex $values $k]
        set im($reversed) 0.0
    }

    # Radix-2 butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set j 0} {$j < $half} {incr j} {
            set angle [expr {-2.0 * $pi * $j / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $j} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set tr [expr {$wr * $re($other) - $wi * $im($other)}]
                set ti [expr {$wr * $im($other) + $wi * $re($other)}]
                set re($other) [expr {$re($start) - $tr}]
                set im($other) [expr {$im($start) - $ti}]
                set re($start) [expr {$re($start) + $tr}]
                set im($start) [expr {$im($start) + $ti}]
            }
        }
    }

    # Amplitude of each bin against a full-scale sine
    set bins {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        set scale [expr {($k == 0 || $k == $count / 2) ? 1.0 : 2.0}]
        set amplitude [expr {$scale * hypot($re($k), $im($k)) / $count}]
        set level [expr {$amplitude > 0 ? 20.0 * log10($amplitude / $full_scale) : -300.0}]
        lappend bins [list [expr {$k * $rate_mhz / $count}] [expr {max($level, -300.0)}]]
    }
    return $bins
}

# Write one data file per curve and the gnuplot script, then draw
proc plots::draw {work name picture settings curves} {
    file mkdir $work
    set plots {}
    foreach {title rows style} $curves {
        set data [file join $work ${name}_[regsub -all {\W} $title _].dat]
        set text ""
        foreach row $rows {
            append text "[join $row { }]\n"
        }
        spit $data $text
        lappend plots "'$data' using 1:2 with $style title '$title'"
    }
    set script [file join $work $name.gp]
    spit $script "set terminal pngcairo size 640,400 font ',10' noenhanced\nset output '$picture'\n$settings\nplot [join $plots {, }]\n"
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
}
