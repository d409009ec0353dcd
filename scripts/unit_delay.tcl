#!/usr/bin/env tclsh
# Unit delays on kit cells

lassign $argv netlist output
if {$output eq ""} {
    puts stderr "usage: unit_delay.tcl NETLIST OUTPUT"
    exit 2
}

# Read the output pins of every kit cell from the kit's blackbox models
set blackbox $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v
set channel [open $blackbox]
set cell ""
foreach line [split [read $channel] "\n"] {
    if {[regexp {^\s*module\s+(\S+)\s*\(} $line -> name]} {
        set cell $name
    } elseif {$cell ne "" && [regexp {^\s*output\s+(?:wire\s+)?(\w+)\s*;} $line -> pin]} {
        lappend outputs($cell) $pin
    } elseif {[regexp {^\s*endmodule} $line]} {
        set cell ""
    }
}
close $channel

# Move each cell output onto its own net, which drives the old one through
# `CELL_DELAY. The kit's functional models have no delay but in their flip-flops.
set channel [open $netlist]
set text [read $channel]
close $channel

set result {}
set delays {}
set cell ""
set count 0
foreach line [split $text "\n"] {
    if {[regexp {^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\($} $line -> name]} {
        if {![info exists outputs($name)]} {
            puts stderr "unit_delay: $name is not a kit cell with outputs"
            exit 1
        }
        set cell $name
        incr count
    } elseif {$cell ne "" && [regexp {^(\s*)\.(\w+)\((.*)\)(,?)\s*$} $line -> indent pin net comma]} {
        if {[lsearch -exact $outputs($cell) $pin] >= 0} {
            set net [string trim $net]
            set raw "\\cell_out_[llength $delays] "
            lappend delays [list $raw $net]
            set line "$indent.$pin\($raw\)$comma"
        }
    } elseif {[regexp {^\s*\);} $line]} {
        set cell ""
    }
    if {[regexp {^endmodule} $line]} {
        foreach pair $delays {
            lassign $pair raw net
            lappend result "  assign `CELL_DELAY $net = $raw;"
        }
    }
    lappend result $line
}

# Declare the new nets ahead of the first cell, since Icarus wants them before use
set first [lsearch -regexp $result {^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\($}]
set declarations {}
foreach pair $delays {
    lappend declarations "  wire [lindex $pair 0];"
}
set result [linsert $result $first {*}$declarations]

set channel [open $output w]
puts $channel "`ifndef CELL_DELAY\n`define CELL_DELAY #1\n`endif"
puts $channel [join $result "\n"]
close $channel
puts "unit_delay: $count kit cells, [llength $delays] outputs delayed"
