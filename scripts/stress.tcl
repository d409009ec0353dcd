#!/usr/bin/env tclsh
# Device stress measures

namespace eval stress {}

proc stress::text {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the MOSFETs of one subcircuit: name, drain, gate, source, bulk, model
proc stress::devices {path cell} {
    set text [stress::text $path netlist]

    # Join continuation lines
    regsub -all {\n\+} $text " " text

    set inside 0
    set ports {}
    set devices {}
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt" && [lindex $fields 1] eq $cell} {
            set inside 1
            set ports [lrange $fields 2 end]
            continue
        }
        if {!$inside} continue
        if {$keyword eq ".ends"} break
        if {[regexp -nocase {^x\S+$} $keyword] && [llength $fields] >= 6
                && [regexp {^sky130_fd_pr__[np]fet_} [lindex $fields 5]]} {
            lappend devices [list [string tolower [string range [lindex $fields 0] 1 end]] \
                {*}[lrange $fields 1 5]]
        }
    }
    if {!$inside} {
        error "no subcircuit $cell in $path"
    }
    if {![llength $devices]} {
        error "subcircuit $cell in $path holds no MOSFET"
    }
    return [list $ports $devices]
}

# Name a net as the bench sees it: a port by its outer net, an inner net by its path
proc stress::node {net ports outer instance} {
    set index [lsearch -exact $ports $net]
    set name [expr {$index >= 0 ? [lindex $outer $index] : "$instance.$net"}]
    return [expr {$name eq "0" ? "0" : "v($name)"}]
}

# Probe and measure lines for every device's peak Vgs, Vgd, Vds and gate-to-bulk voltage,
# and the peak gate-to-bulk voltage while no channel forms (gate under 0.3 V past both terminals)
# ngspice allows under 100 par() calls in a deck, so each voltage is a behavioural probe
proc stress::measures {path cell instance outer} {
    lassign [stress::devices $path $cell] ports devices
    if {[llength $outer] != [llength $ports]} {
        error "$cell has [llength $ports] ports, got [llength $outer] nets"
    }
    set lines {}
    foreach device $devices {
        lassign $device name drain gate source bulk model
        set d [stress::node $drain $ports $outer $instance]
        set g [stress::node $gate $ports $outer $instance]
        set s [stress::node $source $ports $outer $instance]
        set b [stress::node $bulk $ports $outer $instance]
        set prefix ${instance}_$name
        set sign [expr {[string match *pfet* $model] ? -1 : 1}]
        set off "($sign * ($g - $s) < 0.3 && $sign * ($g - $d) < 0.3)"
        foreach {quantity expression} [list vgs "$g - $s" vgd "$g - $d" vds "$d - $s" vgb "$g - $b" \
                vgb_off "$off ? ($g - $b) : 0"] {
            set probe probe_${prefix}_${quantity}
            lappend lines "b$probe $probe 0 v=abs($expression)"
            lappend lines ".meas tran ${prefix}_${quantity} max v($probe)"
        }
    }
    return $lines
}

# Read the peaks that a run printed, device by device
proc stress::peaks {path instance} {
    set text [stress::text $path "run log"]
    set quantities {vgs vgd vds vgb vgb_off}
    set peaks [dict create]
    foreach line [split $text "\n"] {
        if {![regexp "^${instance}_(\\S+)_(vgs|vgd|vds|vgb_off|vgb)\\s+=\\s+(\\S+)" $line -> device quantity value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "measure ${instance}_${device}_$quantity reads '$value'"
        }
        dict set peaks $device $quantity $value
    }
    if {![dict size $peaks]} {
        error "no peak of $instance in $path"
    }
    dict for {device values} $peaks {
        foreach quantity $quantities {
            if {![dict exists $values $quantity]} {
                error "no $quantity for $device in $path"
            }
        }
    }
    return $peaks
}

# Devices past the limit: Vgs, Vgd, Vds, or gate-to-bulk with no channel
proc stress::over {peaks limit} {
    set result {}
    dict for {device values} $peaks {
        foreach quantity {vgs vgd vds vgb_off} {
            if {[dict get $values $quantity] > $limit} {
                lappend result [list $device $quantity [dict get $values $quantity]]
            }
        }
    }
    return [lsort -real -decreasing -index 2 $result]
}

proc stress::main {arguments} {
    set mode [lindex $arguments 0]
    switch -- $mode {
        measures {
            # Write the probes: netlist, cell, instance, outer nets, output
            if {[llength $arguments] != 6} {
                error "usage: stress.tcl measures NETLIST CELL INSTANCE {OUTER NETS} OUT"
            }
            lassign [lrange $arguments 1 end] path cell instance outer output
            set lines [stress::measures $path $cell $instance $outer]
            file mkdir [file dirname $output]
            set channel [open $output w]
            puts $channel "* Generated by scripts/stress.tcl from $path; do not edit"
            puts $channel [join $lines "\n"]
            close $channel
            puts "stress: [expr {[llength $lines] / 2}] probes on $instance ($cell) in $output"
        }
        report {
            # Print every device's peaks from a run log, and those past the limit
            if {[llength $arguments] != 5} {
                error "usage: stress.tcl report RUNLOG INSTANCE CORNER LIMIT"
            }
            lassign [lrange $arguments 1 end] path instance corner limit
            set peaks [stress::peaks $path $instance]
            puts [format "%-8s %-6s %7s %7s %7s %7s %7s" corner device vgs vgd vds vgb vgb_off]
            foreach device [lsort -dictionary [dict keys $peaks]] {
                set values [dict get $peaks $device]
                puts [format "%-8s %-6s %7.3f %7.3f %7.3f %7.3f %7.3f" $corner $device \
                    {*}[lmap quantity {vgs vgd vds vgb vgb_off} {dict get $values $quantity}]]
            }
            set over [stress::over $peaks $limit]
            foreach item $over {
                lassign $item device quantity value
                puts "stress: $corner $device $quantity [format %.3f $value] V, over $limit V"
            }
            puts "stress: $corner [llength $over] device voltages over $limit V"
        }
        default {
            error "usage: stress.tcl measures|report ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
