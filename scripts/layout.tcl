# fine_core layout

set out_dir [file normalize [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out_dir

# Coordinates in microns, snapped to the 5 nm grid
proc um {value} { return "[format %.3f [expr {round($value * 200) / 200.0}]]um" }

proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc label_port {text layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $text FreeSans 0.3um 0 0 0 center $layer
    port make
}

# Stacked vias between two metals at a point
proc via_stack {x y from to} {
    set levels {m2 via2 m3 via3 m4 via4 m5}
    set start [lsearch $levels $from]
    set stop [lsearch $levels $to]
    for {set index $start} {$index <= $stop} {incr index} {
        set layer [lindex $levels $index]
        switch $layer {
            via2 { paint_box via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
            via3 { paint_box via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
            via4 { paint_box via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}] }
            m4 { paint_box m4 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}] }
            m5 { paint_box m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}] }
            default { paint_box $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
        }
    }
}

###########################################################################
# Capacitor array

# Grid in microns, and the unit as the kit generator draws it
set unit_side 7.75
set pitch_x 15.5
set pitch_y 9.5
set columns 14
set rows 6
set plate_right 9.61
set contact_left 0.395
set contact_right 7.755
set strip_right 9.59

# Twelve columns of four units inside a ring of dummies. Each column holds one top-plate
# net, so that its strap never crosses another net's units, and mirror columns hold the
# same net, so that every capacitor's centroid is the array centre.
set column_top {
    1 sum_p  2 sum_n  3 cs_top_p  4 cs_top_n  5 sum_p  6 sum_n
    7 sum_n  8 sum_p  9 cs_top_n 10 cs_top_p 11 sum_n 12 sum_p
}
# In each column pair, every capacitor has as many units on the rows beside the dummies
# as inside, so that the edge effect divides out of the ratios.
set column_bottom {
    1 {c2_p c1a_p c2_p c1b_p}   2 {c2_n c1a_n c2_n c1b_n}
    3 {csa_p csb_p csb_p csa_p} 4 {csb_n csa_n csa_n csb_n}
    5 {c1a_p c2_p c1b_p c2_p}   6 {c1a_n c2_n c1b_n c2_n}
    7 {c2_n c1b_n c2_n c1a_n}   8 {c2_p c1b_p c2_p c1a_p}
    9 {csa_n csb_n csb_n csa_n} 10 {csb_p csa_p csa_p csb_p}
    11 {c1b_n c2_n c1a_n c2_n}  12 {c1b_p c2_p c1a_p c2_p}
}
set bus_nets {c1a_p c1b_p c2_p csa_p csb_p c1a_n c1b_n c2_n csa_n csb_n}
set top_nets {sum_p sum_n cs_top_p cs_top_n}

# Bottom-plate tracks of a column, in its right-hand channel
proc column_tracks {column} {
    global column_bottom
    return [lsort -unique [dict get $column_bottom $column]]
}

proc track_x {column index} {
    global pitch_x plate_right
    return [expr {$column * $pitch_x + $plate_right + 0.6 + 0.6 * $index}]
}

proc strap_x {column} {
    global pitch_x contact_left contact_right
    return [expr {$column * $pitch_x + ($contact_left + $contact_right) / 2.0}]
}

# Bottom-plate buses above the array, away from the summing-node bars below it
proc bus_y {index} {
    global rows pitch_y
    return [expr {$rows * $pitch_y + 2.0 + 1.0 * $index}]
}

# Summing-node bars under the buses, one a top-plate net, on metal2
proc bar_y {net} {
    global top_nets
    return [expr {-2.0 - 2.0 * [lsearch -exact $top_nets $net]}]
}

proc draw_array {} {
    global pitch_x pitch_y columns rows unit_side contact_left contact_right strip_right plate_right
    global column_top column_bottom bus_nets top_nets

    # Units on the grid
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_seed w $unit_side l $unit_side
    select cell unit_seed
    set unit_cell [lindex [cellname list children fine_core_draw] 0]
    delete
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [um [expr {$column * $pitch_x}]]
            set y [um [expr {$row * $pitch_y}]]
            box values $x $y $x $y
            getcell $unit_cell
            identify unit_${column}_${row}
        }
    }
    select clear

    # Tie each dummy's plates together and the ring to vss
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set dummy [expr {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1}]
            if {!$dummy} continue
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            paint_box m4 [expr {$x + $contact_right - 0.5}] [expr {$y + 3.5}] [expr {$x + $strip_right}] [expr {$y + 4.5}]
            if {$row + 1 < $rows && ($column == 0 || $column == $columns - 1)} {
                paint_box m3 [expr {$x + 3.0}] [expr {$y + 8.0}] [expr {$x + 6.0}] [expr {$y + $pitch_y + 0.2}]
            }
            if {$column + 1 < $columns && ($row == 0 || $row == $rows - 1)} {
                paint_box m3 [expr {$x + 9.0}] [expr {$y + 6.0}] [expr {$x + $pitch_x + 0.2}] [expr {$y + 7.5}]
            }
        }
    }

    # Bottom plates: stub on metal3 to the column's metal2 track, tracks up to the buses
    dict for {column nets} $column_bottom {
        set tracks [column_tracks $column]
        for {set row 1} {$row < $rows - 1} {incr row} {
            set index [lsearch -exact $tracks [lindex $nets [expr {$row - 1}]]]
            set x [expr {$column * $pitch_x + $plate_right}]
            set y [expr {$row * $pitch_y + 1.0}]
            set tx [track_x $column $index]
            paint_box m3 [expr {$x - 0.5}] $y [expr {$tx + 0.3}] [expr {$y + 0.6}]
            paint_box m2 [expr {$tx - 0.15}] [expr {$y - 0.05}] [expr {$tx + 0.3}] [expr {$y + 0.65}]
            paint_box via2 [expr {$tx - 0.1}] [expr {$y + 0.05}] [expr {$tx + 0.25}] [expr {$y + 0.55}]
        }
        set index 0
        foreach net $tracks {
            set bottom {}
            for {set row [expr {$rows - 2}]} {$row >= 1} {incr row -1} {
                if {[lindex $nets [expr {$row - 1}]] eq $net} { set bottom [expr {$row * $pitch_y + 0.95}] }
            }
            set tx [track_x $column $index]
            set by [bus_y [lsearch -exact $bus_nets $net]]
            paint_box m2 [expr {$tx - 0.15}] $bottom [expr {$tx + 0.15}] [expr {$by + 0.25}]
            paint_box via1 [expr {$tx - 0.15}] [expr {$by - 0.2}] [expr {$tx + 0.15}] [expr {$by + 0.2}]
            incr index
        }

        # Grounded metal2 shield between the tracks and the next column's plates
        set sx [expr {$column * $pitch_x + $plate_right + 2.9}]
        set low [expr {6.0 + 0.75}]
        set high [expr {($rows - 1) * $pitch_y + 6.75}]
        paint_box m2 [expr {$sx - 0.3}] [expr {$low - 0.3}] [expr {$sx + 0.3}] [expr {$high + 0.3}]
        paint_box via2 [expr {$sx - 0.2}] [expr {$low - 0.2}] [expr {$sx + 0.2}] [expr {$low + 0.2}]
        paint_box via2 [expr {$sx - 0.2}] [expr {$high - 0.2}] [expr {$sx + 0.2}] [expr {$high + 0.2}]
    }

    # Metal1 buses over the array, ports at the left end
    set bus_left -6.0
    set bus_right [expr {$columns * $pitch_x}]
    set index 0
    foreach net $bus_nets {
        set by [bus_y $index]
        paint_box m1 $bus_left [expr {$by - 0.25}] $bus_right [expr {$by + 0.25}]
        label_port $net m1 $bus_left [expr {$by - 0.25}] [expr {$bus_left + 0.5}] [expr {$by + 0.25}]
        incr index
    }

    # Top plates: a metal5 strap over the column, a via to each unit, straight down over the
    # dummy row to its bar
    dict for {column net} $column_top {
        set sx [strap_x $column]
        for {set row 1} {$row < $rows - 1} {incr row} {
            set y [expr {$row * $pitch_y + ($contact_left + $contact_right) / 2.0}]
            paint_box via4 [expr {$sx - 0.6}] [expr {$y - 0.6}] [expr {$sx + 0.6}] [expr {$y + 0.6}]
        }
        set by [bar_y $net]
        paint_box m5 [expr {$sx - 0.8}] [expr {$by - 0.8}] [expr {$sx + 0.8}] [expr {$y + 0.8}]
        via_stack $sx $by m2 m5
    }
}

###########################################################################
# Transistor rows

set stripe_width 0.29
set head_pitch 0.48
set track_pitch 0.6
set track_width 0.3
set trunk_pitch 0.9

# Track order in a row: each differential pair side by side between grounded tracks
# (vss#1, vss#2 and on), nearest the row, so that both halves see the same neighbours and
# every other net's stubs cross both alike. Other nets follow beyond the last shield.
set pair_first {sum_p cs_top_p vfp xp zp yp cmt1 cms1}
set pair_last {sum_n cs_top_n vfn xn zn yn cmt2 cms2}
proc track_order {nets} {
    global pair_first pair_last
    set nets [lsort -unique $nets]
    set result {}
    set shields 0
    foreach first $pair_first last $pair_last {
        set present [lmap net [list $first $last] {expr {$net in $nets ? $net : [continue]}}]
        if {![llength $present]} continue
        lappend result vss#[incr shields] {*}$present
    }
    if {$shields} {
        lappend result vss#[incr shields]
    }
    foreach net $nets {
        if {$net ni $pair_first && $net ni $pair_last} {
            lappend result $net
        }
    }
    return $result
}

# Draw one row of devices side by side, each a list {type length width fingers stripes}:
# the gate net of each finger and the net of each source/drain stripe, one more than the fingers.
# Every net of the row gets one metal2 track, gates below the row and stripes above it.
# Returns the tracks {net {{y x_left x_right}}}, the row's extent and its body tap.
proc draw_row {x0 y0 devices} {
    global stripe_width head_pitch track_pitch track_width
    set gate_nets {}
    set stripe_nets {}
    set height 0
    foreach device $devices {
        lassign $device type length width fingers stripes
        if {$type ne "res" && [llength $stripes] != [llength $fingers] + 1} {
            error "device of [llength $fingers] fingers needs [expr {[llength $fingers] + 1}] stripes"
        }
        lappend gate_nets {*}$fingers
        lappend stripe_nets {*}$stripes
        set height [expr {max($height, [device_height $device])}]
    }
    set gate_nets [track_order $gate_nets]
    set stripe_nets [track_order $stripe_nets]
    set p_type [string match p* [lindex $devices 0 0]]
    set y_top [expr {$y0 + $height}]

    set x $x0
    foreach device $devices {
        lassign $device type length width fingers stripes
        if {$type eq "res"} {
            set x [draw_resistor $x $y0 $width [lindex $fingers 0] [lindex $stripes 0] $gate_nets $stripe_nets $y_top]
            continue
        }
        set count [llength $fingers]
        set pitch [expr {max($length + $stripe_width, $head_pitch)}]
        set region [expr {$pitch - $length}]
        set diff [expr {$p_type ? "pdiff" : "ndiff"}]
        set contact [expr {$p_type ? "pdc" : "ndc"}]
        set x_end [expr {$x + $count * $pitch + $region}]
        set top [expr {$y0 + $width}]
        paint_box $diff $x $y0 $x_end $top

        # Gates, each with its contact under the diffusion and metal1 down to its track
        for {set index 0} {$index < $count} {incr index} {
            set gx [expr {$x + $region + $index * $pitch}]
            set cx [expr {$gx + $length / 2.0}]
            paint_box poly $gx [expr {$y0 - 0.55}] [expr {$gx + $length}] [expr {$top + 0.13}]
            paint_box $type $gx $y0 [expr {$gx + $length}] $top
            paint_box poly [expr {$cx - 0.135}] [expr {$y0 - 0.645}] [expr {$cx + 0.135}] [expr {$y0 - 0.315}]
            paint_box pc [expr {$cx - 0.085}] [expr {$y0 - 0.565}] [expr {$cx + 0.085}] [expr {$y0 - 0.395}]
            paint_box li [expr {$cx - 0.085}] [expr {$y0 - 0.655}] [expr {$cx + 0.085}] [expr {$y0 - 0.305}]
            paint_box mcon [expr {$cx - 0.085}] [expr {$y0 - 0.565}] [expr {$cx + 0.085}] [expr {$y0 - 0.395}]
            set ty [expr {$y0 - 1.4 - ([lsearch -exact $gate_nets [lindex $fingers $index]] + 1) * $track_pitch + $track_width / 2.0}]
            paint_box m1 [expr {$cx - 0.13}] [expr {$ty - 0.19}] [expr {$cx + 0.13}] [expr {$y0 - 0.335}]
            paint_box via1 [expr {$cx - 0.13}] [expr {$ty - 0.13}] [expr {$cx + 0.13}] [expr {$ty + 0.13}]
        }

        # Source and drain stripes, metal1 up to their tracks
        for {set index 0} {$index <= $count} {incr index} {
            set sx [expr {$x + $region / 2.0 + $index * $pitch}]
            paint_box $contact [expr {$sx - 0.085}] [expr {$y0 + 0.06}] [expr {$sx + 0.085}] [expr {$top - 0.06}]
            paint_box li [expr {$sx - 0.085}] [expr {$y0 - 0.02}] [expr {$sx + 0.085}] [expr {$top + 0.02}]
            paint_box mcon [expr {$sx - 0.085}] [expr {$y0 + 0.06}] [expr {$sx + 0.085}] [expr {$top - 0.06}]
            set ty [expr {$y_top + 0.5 + [lsearch -exact $stripe_nets [lindex $stripes $index]] * $track_pitch + $track_width / 2.0}]
            paint_box m1 [expr {$sx - 0.13}] $y0 [expr {$sx + 0.13}] [expr {$ty + 0.19}]
            paint_box via1 [expr {$sx - 0.13}] [expr {$ty - 0.13}] [expr {$sx + 0.13}] [expr {$ty + 0.13}]
        }
        set x [expr {$x_end + 0.6}]
    }
    set x_right [expr {$x - 0.6}]

    # Metal2 tracks along the whole row
    set tracks [dict create]
    set index 0
    foreach net $gate_nets {
        incr index
        set ty [expr {$y0 - 1.4 - $index * $track_pitch + $track_width / 2.0}]
        paint_box m2 [expr {$x0 - 0.2}] [expr {$ty - $track_width / 2.0}] [expr {$x_right + 0.2}] [expr {$ty + $track_width / 2.0}]
        dict lappend tracks $net [list $ty [expr {$x0 - 0.2}] [expr {$x_right + 0.2}]]
    }
    set gate_bottom [expr {$y0 - 1.4 - $index * $track_pitch}]
    set index 0
    foreach net $stripe_nets {
        set ty [expr {$y_top + 0.5 + $index * $track_pitch + $track_width / 2.0}]
        paint_box m2 [expr {$x0 - 0.2}] [expr {$ty - $track_width / 2.0}] [expr {$x_right + 0.2}] [expr {$ty + $track_width / 2.0}]
        dict lappend tracks $net [list $ty [expr {$x0 - 0.2}] [expr {$x_right + 0.2}]]
        incr index
    }
    set stripe_top [expr {$y_top + 0.5 + $index * $track_pitch}]

    # Body tap under the gate contacts, on local interconnect so that the gate stubs cross it
    set tap [expr {$p_type ? "nsd" : "psd"}]
    set tap_contact [expr {$p_type ? "nsc" : "psc"}]
    paint_box $tap [expr {$x0 - 0.2}] [expr {$y0 - 1.25}] [expr {$x_right + 0.2}] [expr {$y0 - 0.85}]
    paint_box $tap_contact [expr {$x0 - 0.08}] [expr {$y0 - 1.135}] [expr {$x_right + 0.08}] [expr {$y0 - 0.965}]
    paint_box li [expr {$x0 - 0.16}] [expr {$y0 - 1.135}] [expr {$x_right + 0.16}] [expr {$y0 - 0.965}]
    set bottom [expr {$gate_bottom - 0.2}]

    # N-well over a p-type row and its tap
    if {$p_type} {
        paint_box nwell [expr {$x0 - 0.4}] [expr {$y0 - 1.43}] [expr {$x_right + 0.4}] [expr {$y_top + 0.18}]
        set stripe_top [expr {max($stripe_top, $y_top + 0.18)}]
    }
    return [dict create tracks $tracks bottom $bottom top $stripe_top right $x_right \
        tap [list [expr {$y0 - 1.05}] [expr {$x0 - 0.16}]]]
}

# Height of a device above the row's bottom: a resistor lifts its implant off the tap
proc device_height {device} {
    lassign $device type length width
    return [expr {$type eq "res" ? $width + 4.16 + 0.5 : $width}]
}

# High-resistance poly resistor from the kit generator, 0.35 um wide, standing upright:
# its bottom contact goes down to a gate-side track and its top contact up to a stripe track.
proc draw_resistor {x y0 length bottom_net top_net gate_nets stripe_nets y_top} {
    global track_pitch track_width
    set x [expr {$x + 0.8}]
    set y [expr {$y0 + 0.5}]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 resistor_$bottom_net l $length guard 0
    select clear
    set top_pad [expr {$y + $length + 4.16 - 2.135}]
    set ty [expr {$y0 - 1.4 - ([lsearch -exact $gate_nets $bottom_net] + 1) * $track_pitch + $track_width / 2.0}]
    paint_box m1 [expr {$x + 0.045}] [expr {$ty - 0.19}] [expr {$x + 0.305}] [expr {$y + 1.0}]
    paint_box via1 [expr {$x + 0.045}] [expr {$ty - 0.13}] [expr {$x + 0.305}] [expr {$ty + 0.13}]
    set ty [expr {$y_top + 0.5 + [lsearch -exact $stripe_nets $top_net] * $track_pitch + $track_width / 2.0}]
    paint_box m1 [expr {$x + 0.045}] [expr {$top_pad + 1.0}] [expr {$x + 0.305}] [expr {$ty + 0.19}]
    paint_box via1 [expr {$x + 0.045}] [expr {$ty - 0.13}] [expr {$x + 0.305}] [expr {$ty + 0.13}]
    return [expr {$x + 0.35 + 1.4}]
}

# Vertical metal3 trunks left of the rows, one a net, each track run out to its trunk
proc draw_trunks {rows trunk_nets x_start extra} {
    global trunk_pitch track_width
    set spans [dict create]
    set index 0
    foreach net $trunk_nets {
        dict set spans $net [list [expr {$x_start - $index * $trunk_pitch}] {}]
        incr index
    }
    foreach row $rows {
        dict for {track runs} [dict get $row tracks] {
            set net [expr {[string match vss#* $track] ? "vss" : $track}]
            if {![dict exists $spans $net]} {
                error "no trunk for net $net"
            }
            lassign [dict get $spans $net] tx ys
            foreach run $runs {
                lassign $run ty left right
                paint_box m2 [expr {$tx - 0.2}] [expr {$ty - $track_width / 2.0}] $left [expr {$ty + $track_width / 2.0}]
                paint_box via2 [expr {$tx - 0.15}] [expr {$ty - 0.15}] [expr {$tx + 0.15}] [expr {$ty + 0.15}]
                lappend ys $ty
            }
            dict set spans $net [list $tx $ys]
        }
        lassign [dict get $row tap] ty left
        set net [dict get $row bulk]
        lassign [dict get $spans $net] tx ys
        paint_box li [expr {$tx - 0.2}] [expr {$ty - 0.085}] $left [expr {$ty + 0.085}]
        paint_box mcon [expr {$tx - 0.085}] [expr {$ty - 0.085}] [expr {$tx + 0.085}] [expr {$ty + 0.085}]
        paint_box m1 [expr {$tx - 0.145}] [expr {$ty - 0.19}] [expr {$tx + 0.145}] [expr {$ty + 0.19}]
        paint_box via1 [expr {$tx - 0.13}] [expr {$ty - 0.13}] [expr {$tx + 0.13}] [expr {$ty + 0.13}]
        paint_box m2 [expr {$tx - 0.2}] [expr {$ty - 0.15}] [expr {$tx + 0.2}] [expr {$ty + 0.15}]
        paint_box via2 [expr {$tx - 0.15}] [expr {$ty - 0.15}] [expr {$tx + 0.15}] [expr {$ty + 0.15}]
        lappend ys $ty
        dict set spans $net [list $tx $ys]
    }

    # Nets that also reach other wiring, at the given heights
    dict for {net ys} $extra {
        lassign [dict get $spans $net] tx old
        dict set spans $net [list $tx [concat $old $ys]]
    }
    dict for {net span} $spans {
        lassign $span tx ys
        if {![llength $ys]} {
            error "trunk $net reaches nothing"
        }
        set ys [lsort -real $ys]
        paint_box m3 [expr {$tx - 0.2}] [expr {[lindex $ys 0] - 0.4}] [expr {$tx + 0.2}] [expr {[lindex $ys end] + 0.4}]
        dict set spans $net [list $tx [lindex $ys 0] [lindex $ys end]]
    }
    return $spans
}

###########################################################################
# Opamp and switches, nets named as in fine_core

# Each row: body net and its devices {type length finger_width fingers stripes}.
# The input pair is interdigitated ABBAABBA on a shared source, every other matched
# pair is split in halves placed ABBA, and the capacitor-connected devices sit at the bottom.
proc repeat {item count} { return [lrepeat $count $item] }
proc alternate {first second count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$index % 2 ? $second : $first}]
    }
    return $result
}

set device_rows [list \
    vcmi_f [list \
        [list pmoslvt 0.35 10 [repeat reset_b 4] [alternate vcmi_f sum_p 5]] \
        [list pmoslvt 0.35 10 [repeat cs_connect_b 4] [alternate sum_p cs_top_p 5]] \
        [list pmoslvt 0.35 10 [repeat cs_connect_b 4] [alternate sum_n cs_top_n 5]] \
        [list pmoslvt 0.35 10 [repeat reset_b 4] [alternate vcmi_f sum_n 5]]] \
    vdda [list \
        [list pmoslvt 0.35 10 [repeat cs_reset_b 6] [alternate vcmi_f cs_top_p 7]] \
        [list pmoslvt 0.35 10 [repeat cs_reset_b 6] [alternate vcmi_f cs_top_n 7]]] \
    vss [list \
        {nmos 0.2 12 {sum_n sum_p sum_p sum_n sum_n sum_p sum_p sum_n} {xn tail xp tail xn tail xp tail xn}} \
        [list nmos 0.4 10 [repeat vcasn 2] {xn vfn xn}] \
        [list nmos 0.4 10 [repeat vcasn 2] {xp vfp xp}] \
        [list nmos 0.4 10 [repeat vcasn 2] {xp vfp xp}] \
        [list nmos 0.4 10 [repeat vcasn 2] {xn vfn xn}] \
        [list nmos 0.15 10 [repeat en 4] {sink tail sink tail sink}] \
        [list nmos 0.5 10 [repeat vbn 18] [alternate vss sink 19]]] \
    vss [list \
        [list nmoslvt 0.35 10 [repeat runb 4] {vfp vcm vfp vcm vfp}] \
        [list nmoslvt 0.35 10 [repeat runb 4] {vfn vcm vfn vcm vfn}] \
        {nmoslvt 0.35 3 {vfp} {cmt1 dump}} \
        {nmoslvt 0.35 3 {vcm} {cmt1 vcmfb}} \
        {nmoslvt 0.35 3 {vcm} {cmt2 vcmfb}} \
        {nmoslvt 0.35 3 {vfn} {cmt2 dump}} \
        {nmos 0.15 4 {en} {cms1 cmt1}} \
        {nmos 0.15 4 {en} {cms2 cmt2}} \
        {nmos 0.15 4 {runb} {vload vcmfb}} \
        {nmos 0.5 12 {vbn} {vss cms1}} \
        {nmos 0.5 12 {vbn} {vss cms2}}] \
    vss [list \
        {nmos 0.5 4 {vbn} {vss vbn}} \
        {nmos 0.5 4 {vbn} {vss vcasp}} \
        {nmos 0.5 4 {vbn} {vss vload}} \
        {nmos 0.5 8 {vbn} {vss replica_tail}} \
        {nmos 0.2 2.5 {vcmi_f} {replica_tail vdda}} \
        {res 0.35 15 {nb5} {replica_tail}} \
        {nmos 0.4 2 {vcasn} {nb5 vcasn}} \
        [list nmos 0.5 9 [repeat vbn 8] [repeat enb 9]] \
        {nmos 5 10 {vbn} {vss vss}} \
        {nmos 10 10 {vcasn} {vss vss}}] \
    vdda [list \
        [list pmos 0.4 10 [repeat vcasp 6] [alternate zn vfn 7]] \
        [list pmos 0.4 10 [repeat vcasp 6] [alternate zp vfp 7]] \
        [list pmos 0.4 10 [repeat vcasp 6] [alternate zp vfp 7]] \
        [list pmos 0.4 10 [repeat vcasp 6] [alternate zn vfn 7]] \
        [list pmos 0.15 10 [repeat enb 4] [alternate yn zn 5]] \
        [list pmos 0.15 10 [repeat enb 4] [alternate yp zp 5]] \
        [list pmos 0.15 10 [repeat enb 4] [alternate yp zp 5]] \
        [list pmos 0.15 10 [repeat enb 4] [alternate yn zn 5]]] \
    vdda [list \
        [list pmos 0.5 10 [repeat vload 3] [alternate vdda yn 4]] \
        [list pmos 0.5 10 [repeat vload 3] [alternate vdda yp 4]] \
        [list pmos 0.5 10 [repeat vcmfb 3] [alternate vdda yn 4]] \
        [list pmos 0.5 10 [repeat vcmfb 3] [alternate vdda yp 4]] \
        [list pmos 0.5 10 [repeat vcmfb 3] [alternate vdda yp 4]] \
        [list pmos 0.5 10 [repeat vcmfb 3] [alternate vdda yn 4]] \
        [list pmos 0.5 10 [repeat vload 3] [alternate vdda yp 4]] \
        [list pmos 0.5 10 [repeat vload 3] [alternate vdda yn 4]] \
        [list pmoslvt 0.35 10 [repeat run 4] {vfp vcm vfp vcm vfp}] \
        [list pmoslvt 0.35 10 [repeat run 4] {vfn vcm vfn vcm vfn}]] \
    vdda [list \
        {pmos 1 11 {ib} {vdda ib}} \
        {pmos 1 11 {ib} {vdda vbn}} \
        {pmos 1 11 {ib} {vdda vcasn}} \
        {pmos 1 1 {vcasp} {vdda vcasp}} \
        {pmos 0.5 5.5 {vload} {vdda vrep}} \
        {pmos 0.4 5.5 {vcasp} {vrep vload}} \
        {pmos 0.5 13.5 {vcmfb} {vdda vcmfb}} \
        {pmos 0.5 13.5 {dump} {vdda dump}} \
        [list pmos 10 10 [repeat vcasp 9] [repeat vdda 10]]]]

# Ports on the trunks, and the trunk order from the rows outward: summing nodes first
set port_nets {vfp vfn reset_b cs_reset_b cs_connect_b en enb run runb vcm vcmi_f ib vdda vss}
# A dash is a grounded trunk that shields the two halves of a differential pair from each other
set trunk_nets {sum_p - sum_n - cs_top_p - cs_top_n - vcmi_f reset_b cs_reset_b cs_connect_b xn - xp tail sink
    vfp - vfn vcasn vcasp vbn vload vcmfb dump cmt1 cmt2 cms1 cms2 nb5 replica_tail vrep zn - zp yn - yp
    en enb run runb vcm ib vdda vss}

# Height of a row above its diffusion's bottom
proc row_above {devices} {
    global track_pitch
    set height 0
    set nets {}
    foreach device $devices {
        lassign $device type length width fingers stripes
        set height [expr {max($height, [device_height $device])}]
        lappend nets {*}$stripes
    }
    return [expr {$height + 0.5 + [llength [track_order $nets]] * $track_pitch + 0.2}]
}

proc draw_opamp {y_start} {
    global device_rows trunk_nets port_nets top_nets
    set drawn {}
    set y $y_start
    foreach {bulk devices} $device_rows {
        set y0 [expr {$y - [row_above $devices]}]
        set row [draw_row 0 $y0 $devices]
        puts "layout: row $bulk at [format %.2f $y0], [llength $devices] devices"
        dict set row bulk $bulk
        lappend drawn $row
        set y [expr {[dict get $row bottom] - 1.4}]
    }

    # Trunks, with the summing nodes and CS plates reaching up to their bars, and grounded
    # lines under each bar and between the halves of each pair
    set shield_top [expr {[bar_y [lindex $top_nets end]] - 1.0}]
    set names {}
    set extra [dict create]
    set count 0
    foreach net $trunk_nets {
        if {$net eq "-"} {
            set net shield_[incr count]
            dict set extra $net [list $y $shield_top]
        }
        lappend names $net
    }
    foreach net $top_nets {
        dict set extra $net [list [bar_y $net]]
    }
    set spans [draw_trunks $drawn $names -1.5 $extra]
    set right 0
    foreach net $top_nets {
        lassign [dict get $spans $net] tx
        set by [bar_y $net]
        paint_box m2 [expr {$tx - 0.3}] [expr {$by - 0.15}] [bar_right $net] [expr {$by + 0.15}]
        paint_box via2 [expr {$tx - 0.15}] [expr {$by - 0.15}] [expr {$tx + 0.15}] [expr {$by + 0.15}]
        set right [expr {max($right, [bar_right $net])}]
    }
    lassign [dict get $spans vss] ground_x
    foreach net $top_nets {
        set sy [expr {[bar_y $net] - 1.0}]
        paint_box m2 [expr {$ground_x - 0.3}] [expr {$sy - 0.15}] $right [expr {$sy + 0.15}]
        paint_box via2 [expr {$ground_x - 0.15}] [expr {$sy - 0.15}] [expr {$ground_x + 0.15}] [expr {$sy + 0.15}]
    }
    for {set index 1} {$index <= $count} {incr index} {
        lassign [dict get $spans shield_$index] tx
        paint_box via2 [expr {$tx - 0.15}] [expr {$shield_top - 0.15}] [expr {$tx + 0.15}] [expr {$shield_top + 0.15}]
    }
    foreach net $port_nets {
        lassign [dict get $spans $net] tx low high
        label_port $net m3 [expr {$tx - 0.2}] [expr {$low - 0.4}] [expr {$tx + 0.2}] [expr {$low - 0.1}]
    }

    # Ground trunk up beside the array and across to the dummy ring's plates
    lassign [dict get $spans vss] tx low high
    paint_box m3 [expr {$tx - 0.2}] $high [expr {$tx + 0.2}] 5.0
    paint_box m3 [expr {$tx - 0.2}] 3.5 0.5 5.0
    return $y
}

# Right end of a summing-node bar: its rightmost strap
proc bar_right {net} {
    global column_top
    set right 0
    dict for {column top} $column_top {
        if {$top eq $net} {
            set right [expr {max($right, [strap_x $column] + 0.3)}]
        }
    }
    return $right
}

# Draw in a working cell, then flatten into fine_core: the resistor's implant is only
# written where the generator's cell is flattened into its parent
load fine_core_draw -silent
draw_array
set bottom [draw_opamp [expr {[bar_y cs_top_n] - 2.0}]]
puts "layout: rows down to $bottom"

# Flatten and write
select top cell
flatten fine_core
load fine_core
cd $out_dir
save fine_core
gds write fine_core.gds
select top cell
set size [box size]
puts "layout: fine_core [format %.1f [expr {[lindex $size 0] * 0.005}]] x [format %.1f [expr {[lindex $size 1] * 0.005}]] um in $out_dir/fine_core.gds"
quit -noprompt
