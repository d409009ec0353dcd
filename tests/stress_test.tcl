#!/usr/bin/env tclsh
# Stress probe tests

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/check.tcl
source scripts/stress.tcl
set cases tests/cases/stress

# Read devices across continuation lines, capacitors left out
lassign [stress::devices $cases/pair.spice pair] ports devices
check "ports in order" {$ports eq {in out on vdd vss}} $ports
check "two MOSFETs, no capacitor" {[llength $devices] == 2} $devices
check "nfet terminals" {[lindex $devices 0] eq {mn in gate out vss sky130_fd_pr__nfet_01v8}} [lindex $devices 0]
check "pfet terminals" {[lindex $devices 1] eq {mp boost on gate boost sky130_fd_pr__pfet_01v8}} [lindex $devices 1]

# Map ports to the bench's nets and inner nets to the instance path
set lines [stress::measures $cases/pair.spice pair xs {vin plate phi1 vddd 0}]
check "two lines per quantity, five quantities, two devices" {[llength $lines] == 20} [llength $lines]
check "vgs of the nfet is gate minus source" \
    {[lindex $lines 0] eq "bprobe_xs_mn_vgs probe_xs_mn_vgs 0 v=abs(v(xs.gate) - v(plate))"} [lindex $lines 0]
check "vgd of the nfet is gate minus drain" \
    {[lindex $lines 2] eq "bprobe_xs_mn_vgd probe_xs_mn_vgd 0 v=abs(v(xs.gate) - v(vin))"} [lindex $lines 2]
check "ground is a plain 0" {[string match "*v(xs.gate) - 0)*" [lindex $lines 6]]} [lindex $lines 6]
check "measure on the probe" {[lindex $lines 1] eq ".meas tran xs_mn_vgs max v(probe_xs_mn_vgs)"} [lindex $lines 1]
check "nfet is off with its gate low" {[string match "*(1 * (v(xs.gate) - v(plate)) < 0.3*" [lindex $lines 8]]} [lindex $lines 8]
check "pfet is off with its gate high" {[string match "*(-1 * (v(phi1) - v(xs.gate)) < 0.3*" [lindex $lines 18]]} [lindex $lines 18]

# Peaks from a run log, and the devices past the limit, largest first
set peaks [stress::peaks $cases/peaks.log xs]
check "two devices read" {[dict size $peaks] == 2} [dict keys $peaks]
check "vgb_off not taken for vgb" {[dict get $peaks mn vgb] == 2.9 && [dict get $peaks mn vgb_off] == 1.05} [dict get $peaks mn]
set over [stress::over $peaks 1.89]
check "two voltages over 1.89 V" {[llength $over] == 2} $over
check "largest first" {[lindex $over 0] eq {mn vds 2.100000e+00}} [lindex $over 0]
check "pfet vgs flagged after the nfet's vds" {[lindex $over 1] eq {mp vgs 1.950000e+00}} [lindex $over 1]
check "gate-to-bulk with a channel is not flagged" {[lsearch -index 1 $over vgb] < 0} $over
check "half the limit passes" {[llength [stress::over $peaks 3.8]] == 0} [stress::over $peaks 3.8]

# Both orders of the log give the same peaks
set channel [open $cases/peaks.log]
set text [read $channel]
close $channel
set reversed [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] stress_reversed_[pid].log]
set channel [open $reversed w]
puts $channel [join [lreverse [split $text "\n"]] "\n"]
close $channel
check "order of the log does not matter" {[stress::over [stress::peaks $reversed xs] 1.89] eq $over} $reversed
file delete $reversed

# Missing or garbled input fails
check "missing netlist fails" {[catch {stress::devices $cases/none.spice pair}]} "no error"
check "missing cell fails" {[catch {stress::devices $cases/pair.spice other}]} "no error"
check "port count must match" {[catch {stress::measures $cases/pair.spice pair xs {vin plate}}]} "no error"
check "missing run log fails" {[catch {stress::peaks $cases/none.log xs}]} "no error"
check "failed measure fails" {[catch {stress::peaks $cases/garbled.log xs} message] && [string match "*failed*" $message]} "no error"
check "missing quantity fails" {[catch {stress::peaks $cases/missing_quantity.log xs} message] && [string match "*vgb_off*" $message]} "no error"
check "other instance finds nothing" {[catch {stress::peaks $cases/peaks.log xz}]} "no error"

summary
