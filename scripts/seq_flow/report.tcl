# Sequencer after the flow

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $::env(SEQ_RESULTS)

define_corners slow fast
read_liberty -corner slow $kit/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $kit/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# Apply the derate again, whatever the flow's final constraints kept of it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Arrival at a port along exactly the given delay cells, latest over the matching paths
proc arrival {corner delay edge port clock_edge cells} {
    set first [lindex $cells 0]
    set paths [find_timing_paths -${clock_edge}_from [get_clocks clk4] \
        -through [get_pins $first.coarse_step/A] -${edge}_to [get_ports $port] \
        -path_delay $delay -scenes $corner -unconstrained \
        -endpoint_path_count 200 -group_path_count 200 -unique_paths_to_endpoint]
    set best ""
    foreach path_end $paths {
        set used {}
        foreach pin [lreverse [[$path_end path] pins]] {
            set name [get_full_name [$pin instance]]
            if {[regexp {^(.*)\.(coarse|fine)_step$} $name -> gap]} {
                if {[lsearch -exact $used $gap] < 0} {
                    lappend used $gap
                }
            }
        }
        if {$used eq $cells} {
            set time [$path_end data_arrival_time]
            if {$best eq "" || $time > $best} {
                set best $time
            }
        }
    }
    if {$best eq ""} {
        puts "seq_flow: no path to $port $edge through $cells at $corner"
        exit 1
    }
    return $best
}

# An edge that waits for several others comes with the last of them
proc latest {corner delay edge port clock_edge causes} {
    set result ""
    foreach cells $causes {
        set time [arrival $corner $delay $edge $port $clock_edge $cells]
        if {$result eq "" || $time > $result} {
            set result $time
        }
    }
    return $result
}

# Gaps between phases, and the spacing of each opamp's enables against the
# phases: from one edge (port, direction, the delay cells of each cause) to the
# next, both launched by the same clock edge. Latest delays at the slow corner,
# earliest at the fast one.
set gaps {
    phi1_phi2a rise
        phi1 fall {{sample_chain.stage1}}
        phi2a rise {{sample_chain.stage1 sample_chain.stage2}}
    phi2a_phi2b fall
        phi2a fall {{coarse_chain.stage1}}
        phi2b rise {{coarse_chain.stage1 coarse_chain.stage2}}
    phi2b_phi1 rise
        phi2b fall {{fine_chain.stage1}}
        phi1 rise {{fine_chain.stage1 fine_chain.stage2} {sample_chain.stage1}}
    en_c_run_c rise
        en_c rise {{sample_chain.stage1 sample_chain.stage2}}
        run_c rise {{sample_chain.stage1 sample_chain.stage2 coarse_enable_gap} {coarse_chain.stage1 coarse_enable_gap}}
    en_f_run_f fall
        en_f rise {{coarse_chain.stage1 coarse_chain.stage2}}
        run_f rise {{coarse_chain.stage1 coarse_chain.stage2 fine_enable_gap} {fine_chain.stage1 fine_enable_gap}}
    en_c_phi2b fall
        en_c fall {{coarse_chain.stage1 coarse_release}}
        phi2b rise {{coarse_chain.stage1 coarse_chain.stage2}}
    en_f_phi1 rise
        en_f fall {{fine_chain.stage1 fine_release}}
        phi1 rise {{fine_chain.stage1 fine_chain.stage2} {sample_chain.stage1}}
}
foreach {corner delay} {slow max fast min} {
    foreach {name clock_edge first first_edge first_causes second second_edge second_causes} $gaps {
        set first_time [latest $corner $delay $first_edge $first $clock_edge $first_causes]
        set second_time [latest $corner $delay $second_edge $second $clock_edge $second_causes]
        set gap [sta::time_sta_ui [expr {$second_time - $first_time}]]
        puts [format "gap_%s_%s_ns = %.3f" $name $corner $gap]
    }
}

# Worst slack over both corners, after the gaps, since OpenSTA finds no unconstrained
# path once a worst slack has been asked for
foreach corner {slow fast} {
    puts [format "seq_flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" $corner \
        [sta::worst_slack -max -scene $corner] [sta::worst_slack -min -scene $corner]]
}
puts [format "setup_slack_ns = %.3f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.3f" [sta::worst_slack -min]]

# Every delay cell of the synthesised netlist must still be there, on its own master
set block [ord::get_db_block]
set missing 0
set kept 0
foreach line [split $::env(SEQ_DELAY_CELLS) "\n"] {
    lassign $line name master
    if {$name eq ""} continue
    set inst [$block findInst $name]
    if {$inst eq "NULL" || [[$inst getMaster] getName] ne $master} {
        puts "seq_flow: delay cell $name ($master) is missing from the routed design"
        incr missing
    } else {
        incr kept
    }
}
puts "delay_cells_kept = $kept"
puts "delay_cells_missing = $missing"
