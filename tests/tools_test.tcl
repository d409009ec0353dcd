#!/usr/bin/env tclsh
# Missing kit and tool messages

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests check.tcl]

proc expect_stop {name command pattern} {
    global passed failed
    puts "tools test: $name"
    set status [catch {exec {*}$command 2>@1} output]
    if {$status && [regexp -- $pattern $output]} {
        incr passed
        puts "pass: $name"
    } else {
        incr failed
        puts "FAIL: $name (status $status, output: $output)"
    }
}

# A kit name that does not exist here
expect_stop "unknown kit stops the build" [list make -s tools PDK=nokit] {missing: kit nokit}

# A kit root with no kit in it
expect_stop "empty kit root stops the build" [list make -s tools PDK_ROOT=/nonexistent] {missing: kit sky130A}

# A PATH without the schematic and circuit tools
expect_stop "missing xschem stops the build" [list env PATH=/usr/bin:/bin make -s tools] {missing: xschem}
expect_stop "missing xschem stops a netlist" [list env PATH=/usr/bin:/bin make -s -B build/netlist/bias.spice] {missing: xschem}

summary
