#!/usr/bin/env tclsh
# Boot switch device stress

proc fail {message} {
    puts stderr "stress: $message"
    exit 1
}

# Corners as the locked limits define them
set corners {
    ff_cold {process ff vdd 1.89 temp -40 res low cap low}
    ff_hot  {process ff vdd 1.89 temp 125 res low cap low}
    tt      {process tt vdd 1.8 temp 27 res typical cap typical}
}

set root [file dirname [file dirname [file normalize [info script]]]]
set chosen {ff_cold ff_hot}
if {[llength $argv] > 0} {
    set chosen $argv
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set models $::env(PDK_ROOT)/sky130A/libs.tech/combined
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set netlist [file join $root build netlist boot_switch.spice]
if {![file readable $netlist]} {
    fail "no $netlist, run make build first"
}

# Read the MOS devices of the cell: name, drain, gate, source, bulk
set channel [open $netlist]
set text [regsub -all {\n\+} [read $channel] " "]
close $channel
set ports {}
set devices {}
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\.subckt\s+boot_switch\s+(.*)$} $line -> names]} {
        set ports [regexp -all -inline {\S+} $names]
    }
    if {[regexp -nocase {^(xm\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)} $line -> name drain gate source bulk model]} {
        lappend devices [list [string tolower $name] $drain $gate $source $bulk $model]
    }
}
if {$ports ne {in out on vdd vss}} {
    fail "boot_switch ports are '$ports', expected 'in out on vdd vss'"
}
if {[llength $devices] == 0} {
    fail "no MOS device found in $netlist"
}
puts "stress: [llength $devices] devices in boot_switch"

# Node of a cell terminal as seen from the top level
proc node {switch terminal side} {
    switch -- $terminal {
        in { return input_$side }
        out { return sample_$side }
        on { return on }
        vdd { return vdd }
        vss - 0 { return 0 }
        default { return $switch.$terminal }
    }
}

proc voltage {switch a b side} {
    set first [node $switch $a $side]
    set second [node $switch $b $side]
    if {$second eq "0"} {
        return "v($first)"
    }
    if {$first eq "0"} {
        return "(-v($second))"
    }
    return "(v($first) - v($second))"
}

set worst_vds 0.0
set worst_vgs 0.0
set worst_vgd 0.0
set worst_vgb 0.0
foreach corner $chosen {
    if {![dict exists $corners $corner]} {
        fail "unknown corner $corner"
    }
    set setting [dict get $corners $corner]
    dict with setting {}
    set folder [file join $root build stress $corner]
    file mkdir $folder

    # Write the deck: both sampling switches of one input pair
    set deck [open [file join $folder stress.sp] w]
    puts $deck "boot switch stress at $corner"
    puts $deck ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    foreach file [list parameters_fet_$process parameters_res_[expr {$res eq "typical" ? "nom" : $res}] \
                      parameters_cap_[expr {$cap eq "typical" ? "nom" : $cap}] models_global models_fet \
                      models_bjt models_diodes models_resistors models_capacitors] {
        puts $deck ".include $models/continuous/$file.spice"
    }
    puts $deck ".include $models/corners/$process.spice"
    puts $deck ".include $models/corners/$process/specialized_cells.spice"
    puts $deck ".include $models/rescap/res_${res}__cap_${cap}.spice"
    puts $deck ".include $models/rescap/res_${res}__cap_${cap}__lin.spice"
    puts $deck ".include $cells"
    puts $deck ".include $netlist"
    puts $deck ".temp $temp"
    puts $deck ".param vdd=$vdd"
    puts $deck {
vdd vdd 0 {vdd}

* input: +1.0 V differential for three conversions, then -1.0 V, through 50 ohm
vinput input_diff 0 pwl(0 1.0 160n 1.0 161n -1.0)
einput_p source_p vcm input_diff 0 0.5
einput_n source_n vcm input_diff 0 -0.5
vcm vcm 0 0.9
rsource_p source_p input_p 50
rsource_n source_n input_n 50

* phi1 at 20 MS/s, 11.4 ns wide, through the stage's phase driver
von on_source 0 pulse(0 {vdd} 5n 100p 100p 11.4n 50n)
xon on_source 0 0 vdd vdd on sky130_fd_sc_hd__buf_4

* Each switch samples onto four C1F units and their bottom-plate parasitic, as in fine_core
xswitch_p input_p sample_p on vdd 0 boot_switch
xswitch_n input_n sample_n on vdd 0 boot_switch
xload_p sample_p vcm sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
xload_n sample_n vcm sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
cbottom_p sample_p 0 25f
cbottom_n sample_n 0 25f

.option reltol=1e-4 method=gear
.tran 10p 320n 0 50p
}
    puts $deck ".control"
    puts $deck "set num_threads=1"
    puts $deck "run"
    foreach side {p n} {
        foreach device $devices {
            lassign $device name drain gate source bulk model
            set switch xswitch_$side
            set label "${side}_$name"
            puts $deck "let vgs = [voltage $switch $gate $source $side]"
            puts $deck "let vgd = [voltage $switch $gate $drain $side]"
            puts $deck "let vds = [voltage $switch $drain $source $side]"
            puts $deck "let vgb = [voltage $switch $gate $bulk $side]"
            foreach quantity {vgs vgd vds vgb} {
                puts $deck "let peak = vecmax(abs($quantity))"
                puts $deck "echo \"peak_${quantity}_$label = \$&peak\""
            }
        }
    }
    puts $deck "quit"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck

    # Run it with the kit's BSIM compatibility mode, which sizes nf devices as the kit expects
    set init [open [file join $folder .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $init
    puts "stress: $corner, [file join $folder stress.sp]"
    cd $folder
    set status [catch {exec ngspice -b stress.sp 2>@1} output]
    cd $root
    if {$status} {
        if {![string match "*peak_*" $output]} {
            fail "ngspice failed at $corner: [string range $output end-400 end]"
        }
    }
    set log [open [file join $folder stress.log] w]
    puts $log $output
    close $log
    foreach line [split $output "\n"] {
        if {[regexp {^(error|Error|ERROR)} $line] || [string match "*Timestep too small*" $line]} {
            fail "ngspice at $corner: $line"
        }
    }

    # Report the worst side of each device
    puts [format "%-8s %-6s %-28s %7s %7s %7s %7s" corner device model vgs vgd vds vgb]
    foreach device $devices {
        lassign $device name drain gate source bulk model
        set row {}
        foreach quantity {vgs vgd vds vgb} {
            set peak 0.0
            foreach side {p n} {
                if {![regexp -line "^peak_${quantity}_${side}_$name = (\\S+)" $output -> value]} {
                    fail "no peak $quantity for $name on side $side at $corner"
                }
                set peak [expr {max($peak, $value)}]
            }
            lappend row $peak
            set worst_$quantity [expr {max([set worst_$quantity], $peak)}]
        }
        set flag ""
        if {[lindex $row 0] > 1.89 || [lindex $row 1] > 1.89 || [lindex $row 2] > 1.89} {
            set flag " over 1.89 V"
        }
        puts [format "%-8s %-6s %-28s %7.3f %7.3f %7.3f %7.3f%s" $corner $name $model {*}$row $flag]
    }
}
puts [format "worst_vgs_v = %.3f" $worst_vgs]
puts [format "worst_vgd_v = %.3f" $worst_vgd]
puts [format "worst_vds_v = %.3f" $worst_vds]
puts [format "worst_vgb_v = %.3f" $worst_vgb]
