#!/usr/bin/env tclsh
# Datasheet plot data tests

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/plots.tcl
source tests/check.tcl
set cases tests/cases/plots
set work build/tests/plots
file delete -force $work
file mkdir $work

# Known levels give known signed errors
puts "plots test: residue levels"
set status [catch {plots::residue_levels $cases/post_known.log} levels]
check "known log reads" {$status == 0} $levels
check "four levels" {[llength $levels] == 4} $levels
foreach {index expected} {0 -0.325 1 -0.065 2 0.05 3 1.4} {
    set signed [lindex $levels $index 3]
    check "level $index error is $expected mV" {abs($signed - $expected) < 1e-9} $signed
}
check "printed magnitude kept" {[lindex $levels 3 4] eq "1.4000"} [lindex $levels 3]

# Logs that must stop the datasheet
foreach {name pattern} {
    post_garbled.log "*line 3 has 5 fields*"
    post_nan.log "*not a number (nan)*"
    post_doubled.log "*disagrees with err_mV*"
    post_empty.log "*no level in its table*"
    post_absent.log "*is missing*"
} {
    set status [catch {plots::residue_levels $cases/$name} message]
    check "$name stops" {$status != 0 && [string match $pattern $message]} $message
}

# A sine of half full scale at bin 5 of 64
puts "plots test: spectrum"
set text ""
set pi [expr {acos(-1.0)}]
for {set k 0} {$k < 64} {incr k} {
    set value [expr {0.4 * sin(2.0 * $pi * 5 * $k / 64) + 0.01}]
    append text [format "sample %d %.9f %.9f\n" $k $value $value]
}
plots::spit $work/sine.txt "VCD info: dumpfile\n$text"
set status [catch {plots::spectrum [plots::sndr_samples $work/sine.txt]} bins]
check "sine reads" {$status == 0} $bins
check "33 bins up to half the rate" {[llength $bins] == 33 && [lindex $bins end 0] == 10.0} [lindex $bins end]
set peak [lindex [lsort -real -index 1 -decreasing [lrange $bins 1 end]] 0]
check "peak at 1.5625 MHz" {abs([lindex $peak 0] - 1.5625) < 1e-9} $peak
check "peak at -6.02 dBFS" {abs([lindex $peak 1] - 20.0 * log10(0.5)) < 1e-6} $peak
set spur [lindex [lsort -real -index 1 -decreasing [lrange $bins 6 end]] 0]
check "other bins below -150 dBFS" {[lindex $spur 1] < -150} $spur
check "offset in bin 0" {abs([lindex $bins 0 1] - 20.0 * log10(0.01 / 0.8)) < 1e-6} [lindex $bins 0]

# Samples that must stop the datasheet
plots::spit $work/gap.txt [string map {"sample 7 " "sample 8 "} $text]
plots::spit $work/short.txt [join [lrange [split $text "\n"] 0 47] "\n"]
plots::spit $work/inf.txt [regsub {sample 9 \S+ \S+} $text {sample 9 0.1 inf}]
foreach {name pattern} {
    gap.txt "*holds sample 8 where 7 was due*"
    short.txt "*48 samples, not a power of two*"
    inf.txt "*line 10 is garbled*"
    absent.txt "*is missing*"
} {
    set status [catch {plots::sndr_samples $work/$name} message]
    check "$name stops" {$status != 0 && [string match $pattern $message]} $message
}

summary
