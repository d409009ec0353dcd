#!/usr/bin/env tclsh
# Records of the long runs

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

lassign $argv target report output
if {$report eq "" || $target ni {limits stress mc crossed}} {
    puts stderr "usage: record.tcl limits|stress|mc|crossed REPORT \[OUTPUT\]"
    exit 2
}
if {![file readable $report]} {
    puts stderr "record: no report $report"
    exit 1
}
set channel [open $report]
set lines [split [read $channel] "\n"]
close $channel

# Name the commit, and say so when the tree differs from it
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    append commit " with local changes"
}
set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

proc table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat {---|} [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

# Figures by section, from "== TITLE" lines and "name = value" lines
proc sections {lines pattern} {
    set result {}
    set section ""
    foreach line $lines {
        if {[regexp $pattern $line -> title]} {
            set section $title
            dict set result $section {}
        } elseif {$section ne "" && [regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set result $section $name $value
        }
    }
    return $result
}

proc value {figures name} {
    if {[dict exists $figures $name]} {
        return [dict get $figures $name]
    }
    return "not printed"
}

switch $target {
    limits {
        set title "Stage from reset at the extreme corners"
        set rows {}
        foreach {corner figures} [sections $lines {^== stage from reset at (\S+)}] {
            set first [value $figures first_good_conversion]
            if {$first eq "-1"} {
                set first "none"
            }
            lappend rows [list $corner $first [value $figures recovery_err_mv] \
                [value $figures settled_err_mv] [value $figures over_range_conversions]]
        }
        set body [table {Corner {First conversion within 0.78 mV} {Recovery error (mV)} \
            {Error once settled (mV)} {Over-range conversions}} $rows]
        foreach line $lines {
            if {[regexp {^limits: no trip points at (\S+)} $line -> corner]} {
                append body "\nNo trip points were found at $corner, so the stage was not run there.\n"
            }
        }
    }
    mc {
        set title "Stage at tt over mismatch samples"
        set rows {}
        foreach {sample figures} [sections $lines {^== stage at tt, (\S+)}] {
            lappend rows [list $sample [value $figures residue_err_mv] [value $figures wrong_levels] \
                [value $figures power_mw] [value $figures min_gap_ns]]
        }
        set body [table {Sample {Residue error (mV)} {Levels not converted} {Power (mW)} \
            {Smallest phase gap (ns)}} $rows]
    }
    stress {
        set title "Boot switch device voltages with ±1.0 V inputs"
        set worst {}
        set over {}
        set counts {}
        set cell ""
        foreach line $lines {
            set fields [regexp -all -inline {\S+} $line]
            if {[regexp {^== (\S+)$} $line -> cell]} {
                continue
            }
            if {[llength $fields] == 7 && [string is double -strict [lindex $fields 2]]} {
                lassign $fields corner device vgs vgd vds vgb vgb_off
                set corner [string trim "$cell $corner"]
                foreach quantity {vgs vgd vds vgb vgb_off} {
                    set magnitude [expr {abs([set $quantity])}]
                    set key "$corner $quantity"
                    if {![dict exists $worst $key] || $magnitude > [lindex [dict get $worst $key] 0]} {
                        dict set worst $key [list $magnitude $device]
                    }
                }
            } elseif {[regexp {^stress: (\S+) (\d+) device voltages over (\S+) V} $line -> corner count limit]} {
                dict set counts [string trim "$cell $corner"] $count
            } elseif {[regexp {^stress: (\S+) (\S+) (\S+) (\S+) V, over} $line -> corner device quantity value]} {
                lappend over [list [string trim "$cell $corner"] $device $quantity $value]
            }
        }
        set rows {}
        foreach corner [dict keys $counts] {
            set row [list $corner [dict get $counts $corner]]
            foreach quantity {vgs vgd vds vgb vgb_off} {
                if {[dict exists $worst "$corner $quantity"]} {
                    lassign [dict get $worst "$corner $quantity"] magnitude device
                    lappend row [format "%.3f (%s)" $magnitude $device]
                } else {
                    lappend row "not printed"
                }
            }
            lappend rows $row
        }
        set body [table {Corner {Voltages over 1.89 V} {Vgs (V)} {Vgd (V)} {Vds (V)} \
            {Gate to bulk (V)} {Gate to bulk, no channel (V)}} $rows]
        # List the largest ten of each corner, as the report gives them largest first
        set listed {}
        set left 0
        foreach corner [dict keys $counts] {
            set items [lsearch -all -inline -index 0 $over $corner]
            lappend listed {*}[lrange $items 0 9]
            incr left [expr {max(0, [llength $items] - 10)}]
        }
        if {[llength $listed]} {
            append body "\nLargest voltages over 1.89 V:\n\n"
            append body [table {Corner Device Quantity {Peak (V)}} $listed]
            if {$left} {
                append body "\nAnd $left more over 1.89 V.\n"
            }
        }
    }
    crossed {
        set title "Stage and block benches at the crossed corners"
        set rows {}
        set missed {}
        foreach line $lines {
            if {[regexp {^(\w+) (\w+): (.*)$} $line -> bench corner figures] && $bench ne "crossed"} {
                lappend rows [list $bench $corner [string map {= " = " , ","} $figures]]
            } elseif {[regexp {^\s+row (\w+), missed[^:]*: (.*)$} $line -> row text]} {
                lappend missed [list $row $text]
            }
        }
        set body [table {Bench Corner Figures} $rows]
        if {[llength $missed]} {
            append body "\nRows missed:\n\n"
            append body [table {Row Result} $missed]
        }
        foreach line $lines {
            if {[regexp {^crossed: \d+ runs.*} $line summary]} {
                append body "\n$summary\n"
            }
        }
    }
}

if {![llength $rows]} {
    puts stderr "record: $report holds no results for make $target"
    exit 1
}

if {$output eq ""} {
    set output doc/records/$target.md
}
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel "Generated by `make $target` on commit $commit, $date, through scripts/record.tcl. Do not edit."
puts $channel ""
puts $channel "# $title"
puts $channel ""
puts -nonewline $channel $body
close $channel
puts "record: wrote $output"
