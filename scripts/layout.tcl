# fine_core layout

set out_dir [file normalize [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out_dir

# Grid in microns
set unit_side 7.75
set pitch_x 15.5
set pitch_y 9.5
set columns 8
set rows 10

# Unit geometry as the kit generator draws it, relative to the unit's origin
set plate_right 9.61
set contact_left 0.395
set contact_right 7.755
set strip_left 9.11
set strip_right 9.59

proc um {value} { return "${value}um" }

proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc label_box {text layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $text FreeSans 0.3um 0 0 0 center $layer
    port make
}

# Array assignment, bottom row first, dummy ring outside.
# Columns 1 and 6 hold the p summing node, 3 and 4 the n summing node, and 2 and 5
# hold CS, split by rows so that each top net's centroid is the array centre.
set column_top {
    1 {sum_p sum_p sum_p sum_p sum_p sum_p sum_p sum_p}
    2 {cs_top_n cs_top_n cs_top_n cs_top_n cs_top_p cs_top_p cs_top_p cs_top_p}
    3 {sum_n sum_n sum_n sum_n sum_n sum_n sum_n sum_n}
    4 {sum_n sum_n sum_n sum_n sum_n sum_n sum_n sum_n}
    5 {cs_top_p cs_top_p cs_top_p cs_top_p cs_top_n cs_top_n cs_top_n cs_top_n}
    6 {sum_p sum_p sum_p sum_p sum_p sum_p sum_p sum_p}
}
set column_bottom {
    1 {c2_p c1a_p c2_p c1b_p c1b_p c2_p c1a_p c2_p}
    2 {csa_n csb_n csb_n csa_n csa_p csb_p csb_p csa_p}
    3 {c2_n c1b_n c2_n c1a_n c1a_n c2_n c1b_n c2_n}
    4 {c2_n c1a_n c2_n c1b_n c1b_n c2_n c1a_n c2_n}
    5 {csa_p csb_p csb_p csa_p csa_n csb_n csb_n csa_n}
    6 {c2_p c1b_p c2_p c1a_p c1a_p c2_p c1b_p c2_p}
}

# Bottom-plate tracks in the channel right of each column, top-plate straps left of it
set track_nets {
    1 {c2_p c1a_p c1b_p}
    2 {csa_n csb_n csa_p csb_p}
    3 {c2_n c1a_n c1b_n}
    4 {c2_n c1a_n c1b_n}
    5 {csa_p csb_p csa_n csb_n}
    6 {c2_p c1a_p c1b_p}
}
# The far strap serves the upper rows, so that no stub crosses the near strap
set strap_nets {
    1 {sum_p}
    2 {cs_top_p cs_top_n}
    3 {sum_n}
    4 {sum_n}
    5 {cs_top_n cs_top_p}
    6 {sum_p}
}
set bus_nets {c1a_p c1b_p c2_p csa_p csb_p c1a_n c1b_n c2_n csa_n csb_n}

proc track_x {column index} {
    global pitch_x plate_right
    return [expr {$column * $pitch_x + $plate_right + 0.6 + 0.6 * $index}]
}

proc strap_x {column index} {
    global pitch_x
    return [expr {$column * $pitch_x - 2.6 + 1.2 * $index}]
}

proc bus_y {index} {
    return [expr {-2.0 - 1.0 * $index}]
}

# Draw one unit at a grid place
proc place_unit {column row} {
    global pitch_x pitch_y unit_side unit_cell
    box [um [expr {$column * $pitch_x}]] [um [expr {$row * $pitch_y}]] \
        [um [expr {$column * $pitch_x}]] [um [expr {$row * $pitch_y}]]
    getcell $unit_cell
    identify unit_${column}_${row}
}

load fine_array -silent
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_seed w $unit_side l $unit_side
select cell unit_seed
set unit_cell [lindex [cellname list children fine_array] 0]
delete

# Place the units
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place_unit $column $row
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
label_box vss m3 3.0 8.0 6.0 [expr {$pitch_y + 0.2}]

# Bottom plates: stub on metal3 to the column's metal2 track
foreach {column nets} $column_bottom {
    set tracks [dict get $track_nets $column]
    for {set row 1} {$row <= 8} {incr row} {
        set net [lindex $nets [expr {$row - 1}]]
        set index [lsearch -exact $tracks $net]
        set x [expr {$column * $pitch_x + $plate_right}]
        set y [expr {$row * $pitch_y + 1.0}]
        set tx [track_x $column $index]
        paint_box m3 [expr {$x - 0.5}] $y [expr {$tx + 0.3}] [expr {$y + 0.6}]
        paint_box m2 [expr {$tx - 0.15}] [expr {$y - 0.05}] [expr {$tx + 0.3}] [expr {$y + 0.65}]
        paint_box m3contact [expr {$tx - 0.1}] [expr {$y + 0.05}] [expr {$tx + 0.25}] [expr {$y + 0.55}]
    }
}

# Metal2 tracks down to the metal1 buses
foreach {column tracks} $track_nets {
    set nets [dict get $column_bottom $column]
    set index 0
    foreach net $tracks {
        set top 0
        for {set row 1} {$row <= 8} {incr row} {
            if {[lindex $nets [expr {$row - 1}]] eq $net} { set top [expr {$row * $pitch_y + 1.6}] }
        }
        set tx [track_x $column $index]
        set by [bus_y [lsearch -exact $bus_nets $net]]
        paint_box m2 [expr {$tx - 0.15}] [expr {$by - 0.25}] [expr {$tx + 0.15}] $top
        paint_box m2contact [expr {$tx - 0.15}] [expr {$by - 0.2}] [expr {$tx + 0.15}] [expr {$by + 0.2}]
        incr index
    }
}

# Metal1 buses under the array, ports at the left end
set bus_left -6.0
set bus_right [expr {$columns * $pitch_x}]
set index 0
foreach net $bus_nets {
    set by [bus_y $index]
    paint_box m1 $bus_left [expr {$by - 0.25}] $bus_right [expr {$by + 0.25}]
    label_box $net m1 $bus_left [expr {$by - 0.25}] [expr {$bus_left + 0.5}] [expr {$by + 0.25}]
    incr index
}

# Top plates: metal4 stub to the strap left of the column, straps to the bottom edge
set strap_bottom [expr {[bus_y [llength $bus_nets]] - 1.0}]
foreach {column nets} $column_top {
    set straps [dict get $strap_nets $column]
    set index 0
    foreach net $straps {
        set sx [strap_x $column $index]
        set top 0
        for {set row 1} {$row <= 8} {incr row} {
            if {[lindex $nets [expr {$row - 1}]] ne $net} continue
            set y [expr {$row * $pitch_y + 5.0}]
            set x [expr {$column * $pitch_x + $contact_left + 0.5}]
            paint_box m4 [expr {$sx - 0.3}] $y $x [expr {$y + 0.8}]
            set top [expr {$y + 0.8}]
        }
        paint_box m4 [expr {$sx - 0.3}] $strap_bottom [expr {$sx + 0.3}] $top
        label_box $net m4 [expr {$sx - 0.3}] $strap_bottom [expr {$sx + 0.3}] [expr {$strap_bottom + 0.5}]
        incr index
    }
}

# Check and write
select top cell
drc check
drc catchup
set errors [drc listall count total]
puts "layout: fine_array drc errors [llength $errors] $errors"
foreach {why boxes} [drc listall why] {
    puts "layout: [llength $boxes] x $why"
    foreach b [lrange $boxes 0 2] { puts "    [lmap v $b {expr {$v * 0.005}}]" }
}
cd $out_dir
writeall force
gds write fine_array.gds
quit -noprompt
