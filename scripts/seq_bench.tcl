#!/usr/bin/env tclsh
# Sequencer bench in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {[info exists ::env(SIGNOFF_DIR)]} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work build/seq_bench
}
file mkdir $work

set netlist build/seq/seq.v
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
if {![file exists $netlist]} {
    puts "seq_bench: $netlist is missing, run make synth"
    exit 1
}

# Put a unit delay of 0.1 ns on every kit cell output
puts "seq_bench: unit delays on $netlist"
exec tclsh scripts/unit_delay.tcl $netlist $work/seq_unit.v >@ stdout 2>@ stderr

# Compile against the kit's functional models, whose flip-flops get no delay of their own
puts "seq_bench: compiling"
if {[catch {exec iverilog -g2012 -o $work/seq_bench.vvp -s seq_bench \
        -DFUNCTIONAL -DUNIT_DELAY= -DCELL_DELAY=#0.1 \
        $kit/primitives.v $kit/sky130_fd_sc_hd.v $work/seq_unit.v \
        model/stage_model.sv benches/seq_bench.sv 2>@1} message]} {
    puts $message
    puts "seq_bench: compile failed"
    exit 1
}

# Run, echo every line, and keep the figures
puts "seq_bench: running"
set channel [open "|vvp -n $work/seq_bench.vvp 2>@1"]
set log [open $work/seq_bench.log w]
set figures {}
while {[gets $channel line] >= 0} {
    puts $line
    puts $log $line
    if {[regexp {^(failures|unknown_outputs) = \d+$} $line]} {
        lappend figures $line
    }
}
close $log
if {[catch {close $channel} message]} {
    puts "seq_bench: simulation failed: $message"
    exit 1
}
if {[llength $figures] != 2} {
    puts "seq_bench: the simulation printed no figures"
    exit 1
}
