#!/usr/bin/env tclsh
# Datasheet from a sign-off run

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/plots.tcl

set run [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/enkstage"}]]
set fine_run [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/signoff/fine_core"}]]
set output doc/datasheet.md

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat {---|} [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

foreach path [list $run/report.json $run/spec/table.md $run/spec/values.csv] {
    if {![file readable $path]} {
        fail "$path is missing: run signoff run signoff/enkstage.toml first"
    }
}
puts "datasheet: reading $run"

# Rows of the specification: name, figure and description from the locked limits, then the
# project's own rows in its configuration
set rows {}
set row ""
foreach line [split "[slurp signoff/enkstage.limits.toml]\n[slurp signoff/enkstage.toml]" "\n"] {
    if {[string trim $line] eq "\[\[spec\]\]"} {
        if {$row ne ""} { lappend rows $row }
        set row [dict create stretch 0]
    } elseif {$row ne "" && [regexp {^(name|figure|about) = "(.*)"$} $line -> key value]} {
        dict set row $key $value
    } elseif {$row ne "" && [regexp {^stretch = true} $line]} {
        dict set row stretch 1
    } elseif {[regexp {^\[\[} $line]} {
        if {$row ne ""} { lappend rows $row }
        set row ""
    }
}
if {$row ne ""} { lappend rows $row }

# The run's table, by description
set measured {}
foreach line [split [slurp $run/spec/table.md] "\n"] {
    set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    if {[llength $cells] == 8 && [lindex $cells 0] ni {Row ---}} {
        dict set measured [lindex $cells 0] $cells
    }
}

# Verdict and pending reasons from the report
set report [json::json2dict [slurp $run/report.json]]
set verdict [dict get $report verdict]
set pending {}
if {[dict exists $report checks spec items]} {
    foreach item [dict get $report checks spec items] {
        if {[dict exists $item pending]} {
            dict set pending [dict get $item name] [dict get $item pending]
        }
    }
}

# Where the run was made, and whether its inputs still match that checkout
set checkout [file dirname [file dirname [file dirname $run]]]
set origin "in $checkout"
if {![catch {exec git -C $checkout rev-parse --short HEAD} commit]} {
    set changed 0
    set inputs [expr {[dict exists $report inputs] ? [dict get $report inputs] : {}}]
    foreach {path hash} $inputs {
        set file [file join $checkout $path]
        if {![file exists $file] || [lindex [exec sha256sum $file] 0] ne $hash} {
            incr changed
        }
    }
    set run_commit $commit
    set origin "in a checkout at commit $commit"
    if {$changed} {
        append origin ", where $changed of its [dict size $inputs] input files have changed since"
    } else {
        append origin ", whose [dict size $inputs] input files are unchanged since"
    }
}
set extracted [file exists $run/netlists/fine_core.spice]

# View of each row's figure
proc view {figure} {
    global extracted
    set bench [lindex [split $figure .] 0]
    switch $bench {
        model - sndr { return "model" }
        seq_bench { return "synthesised netlist" }
        seq_flow { return "routed layout" }
        threshold { return "schematic" }
    }

    # The coarse opamp's wake-up holds no part of the fine core
    if {$figure eq "wakeup.cm_err_coarse_mv"} {
        return "schematic"
    }
    return [expr {$extracted ? "extracted" : "schematic"}]
}

set spec_rows {}
set open_rows {}
foreach row $rows {
    set about [dict get $row about]
    set name [dict get $row name]
    if {[dict exists $measured $about]} {
        lassign [dict get $measured $about] - limit worst unit where - - status
    } else {
        lassign [list "" "" "" "" "not in the run's table"] limit worst unit where status
    }
    set figure [expr {$worst eq "" ? "none" : [string trim "$worst $unit"]}]
    if {$limit ne ""} {
        set limit [string trim "$limit $unit"]
    }
    regsub { on the schematic} $status {} status
    lappend spec_rows [list $name $about $limit $figure [expr {$where eq "" ? "none" : $where}] \
        [view [dict get $row figure]] $status]
    if {[dict exists $pending $name]} {
        lappend open_rows [list $name [dict get $pending $name]]
    }
}

# Residue error of each level at each corner, from the stage runs
set corners {tt ss_hot ss_cold ff_hot ff_cold}
set levels {}
set found {}
set residue_curves {}
foreach corner $corners {
    if {![file isdirectory $run/spec/stage/$corner]} continue
    if {[catch {plots::residue_levels $run/spec/stage/$corner/post.log} corner_levels]} {
        fail $corner_levels
    }
    lappend found $corner
    set points {}
    foreach level $corner_levels {
        lassign $level index vin code signed magnitude
        dict set levels $index vin $vin
        dict set levels $index code $code
        dict set levels $index $corner $magnitude
        lappend points [list $vin [format %.4f $signed]]
    }
    lappend residue_curves $corner [lsort -real -index 0 $points] linespoints
}
set residue_rows {}
foreach index [lsort -integer [dict keys $levels]] {
    set entry [dict get $levels $index]
    set row [list $index [dict get $entry vin] [dict get $entry code]]
    foreach corner $found {
        lappend row [expr {[dict exists $entry $corner] ? [dict get $entry $corner] : "none"}]
    }
    lappend residue_rows $row
}

# Output samples of the sndr bench at the two slow corners
set sndr_curves {}
set sndr_found {}
set sndr_missing {}
set sndr_counts {}
foreach corner {ss_cold ss_hot} {
    set path $run/spec/sndr/$corner/samples.txt
    if {![file exists $path]} {
        lappend sndr_missing $corner
        continue
    }
    if {[catch {plots::sndr_samples $path} values]} {
        fail $values
    }
    set bins [plots::spectrum $values]
    lappend sndr_found $corner
    lappend sndr_counts [llength $values]
    lappend sndr_curves $corner [lrange $bins 1 end] lines
}

# Sequencer gaps and kept cells, from the flow's log in the run
set flow_log ""
foreach candidate [glob -nocomplain $run/spec/seq_flow/*/command.log] {
    set flow_log $candidate
}
set gap_rows {}
set flow_lines {}
if {$flow_log ne ""} {
    foreach line [split [slurp $flow_log] "\n"] {
        if {[regexp {^gap_(\w+)_(slow|fast)_ns = (\S+)} $line -> name corner value]} {
            dict set gaps $name $corner $value
        } elseif {[regexp {^(delay_cells_kept|delay_cells_missing) = (\d+)} $line -> name value]} {
            dict set flow_figures $name $value
        } elseif {[regexp {^seq_flow: flow took .*} $line text]} {
            lappend flow_lines [string range $text 10 end]
        }
    }
    if {[info exists gaps]} {
        set labels {
            phi1_phi2a "phi1 falls, phi2a rises"
            phi2a_phi2b "phi2a falls, phi2b rises"
            phi2b_phi1 "phi2b falls, phi1 rises"
            en_c_run_c "en_c rises, run_c rises"
            en_f_run_f "en_f rises, run_f rises"
            en_c_phi2b "en_c falls, phi2b rises"
            en_f_phi1 "en_f falls, phi1 rises"
        }
        foreach name [dict keys $gaps] {
            set label [expr {[dict exists $labels $name] ? [dict get $labels $name] : $name}]
            lappend gap_rows [list $label [dict get $gaps $name slow] [dict get $gaps $name fast]]
        }
    }
}

# Area of the drawn core
set area ""
if {[file readable $fine_run/report.json]} {
    set fine_report [json::json2dict [slurp $fine_run/report.json]]
    if {[dict exists $fine_report figures fine_core.area_um2]} {
        set area [format "%.0f µm² (fine_core.area_um2 of the sign-off run on signoff/fine_core.toml, verdict %s)" \
            [dict get $fine_report figures fine_core.area_um2] [dict get $fine_report verdict]]
    }
}
if {$area eq "" && [file readable build/layout/layout.log]} {
    if {[regexp {layout: fine_core (\S+) x (\S+) um} [slurp build/layout/layout.log] -> width height]} {
        set area [format "%.0f µm² (%s by %s µm, the bounding box in the layout log of make layout)" \
            [expr {$width * $height}] $width $height]
    }
}
if {$area eq ""} {
    set area "not recorded, because neither the sign-off run of signoff/fine_core.toml nor the layout log is there"
}

# Plots, named by the run's commit
if {[auto_execok gnuplot] eq ""} {
    fail "missing: gnuplot on PATH"
}
set source_run [expr {[info exists run_commit] ? "the sign-off run of commit $run_commit" : "the sign-off run in [string map [list $root/ {}] $run]"}]
set work build/datasheet
file delete -force $work doc/datasheet_residue.png doc/datasheet_sndr.png
if {[llength $residue_curves]} {
    set settings "set xlabel 'Input level (mV)'\nset ylabel 'Residue error, input-referred (mV)'\n"
    append settings "set grid\nset key outside right\nset xrange \[-850:850\]\n"
    append settings "set arrow from graph 0, first 0.78 to graph 1, first 0.78 nohead dashtype 2 linecolor 'black'\n"
    append settings "set arrow from graph 0, first -0.78 to graph 1, first -0.78 nohead dashtype 2 linecolor 'black'"
    if {[catch {plots::draw $work residue doc/datasheet_residue.png $settings $residue_curves} message]} {
        fail $message
    }
    puts "datasheet: wrote doc/datasheet_residue.png"
}
if {[llength $sndr_curves]} {
    set settings "set xlabel 'Frequency (MHz)'\nset ylabel 'Output (dBFS)'\n"
    append settings "set grid\nset key top right\nset xrange \[0:10\]\nset yrange \[-140:0\]"
    if {[catch {plots::draw $work sndr doc/datasheet_sndr.png $settings $sndr_curves} message]} {
        fail $message
    }
    puts "datasheet: wrote doc/datasheet_sndr.png"
}

# Records of the long runs
proc record {target} {
    set path doc/records/$target.md
    if {![file readable $path]} {
        return ""
    }
    set lines [split [string trim [slurp $path]] "\n"]
    set origin [lindex $lines 0]
    regexp {^Generated by (.*), through \S+\. Do not edit\.$} $origin -> origin
    set text "Recorded by $origin.\n"
    foreach line [lrange $lines 1 end] {
        if {![regexp {^# } $line] && !($line eq "" && [string index $text end-1] eq "\n")} {
            append text "$line\n"
        }
    }
    return $text
}

# Write the datasheet
set date [clock format [clock seconds] -format "%Y-%m-%d" -gmt 1]
set text ""
append text "# enkstage datasheet\n\n"
append text "Generated by `make datasheet` (scripts/datasheet.tcl), with its plots `doc/datasheet_*.png`, on $date from the sign-off run in\n"
append text "[string map [list $root/ {}] $run], made $origin. Do not edit by hand: after a new run,\n"
append text "you regenerate it with `make datasheet RUN=folder`.\n\n"

append text "enkstage is the first stage of a 10-bit, 20 MS/s pipelined ADC in SKY130. It is a 1.5-bit stage\n"
append text "with dual-path amplification. The stage samples a 1.6 Vpp differential input around 0.9 V, resolves\n"
append text "a code D of -1, 0 or +1 with two comparators, and delivers the residue 2·Vin − D·Vref in two parts.\n"
append text "A coarse MDAC settles a rough residue vc in the first half of the amplify phase (phi2a), and a\n"
append text "fine MDAC, in the second half (phi2b), drives only the small correction vf. The next stage samples\n"
append text "vc at the end of phi2a and vf at the end of phi2b and adds their charge. Each opamp is powered\n"
append text "only in its own half. A sequencer in kit standard cells makes every phase from a clock at four\n"
append text "times the conversion rate. The stage runs from 1.71 to 1.89 V over −40 to 125 °C.\n\n"

append text "## Ports\n\n"
append text [table {Port Direction Function} {
    {{vinp, vinn} in {Differential input, ±0.8 V around vcm}}
    {{vcp, vcn} out {Coarse residue}}
    {{vfp, vfn} out {Fine correction}}
    {{phi2ae, phi2be} out {Sampling clocks for the next stage's vc and vf capacitors, sampling on the falling edge}}
    {{d_hi, d_lo} out {Comparator decisions, valid from the decision to the next phi1}}
    {{clk4, rst_n} in {Clock at four times the conversion rate, reset (active low)}}
    {{vrefp, vrefn, vcm, ibias} in {1.3 V, 0.5 V, 0.9 V and 10 µA}}
    {{vdda, vddd, vss} supply {Analog supply, logic and switch-driver supply, ground}}
}]
append text "\n"
append text "Every residue and function figure is taken with the next stage of benches/next_stage.sp, with the top\n"
append text "plates of its vc and vf capacitors (its vref port) at 0.575·vdd. The residue moves with that level and\n"
append text "with the next stage's vc sampling network, because the fine path removes vc as CS holds it, so a next\n"
append text "stage must sample vc through the same network at the same level. With those top plates on vcm the\n"
append text "stage fails the residue row at tt.\n\n"

append text "## Specification\n\n"
append text "Every row of the specification is listed with its limit and the worst figure of the run, at the\n"
append text "corner where it was found. The view says what was simulated: extracted rows simulate the netlist\n"
append text "extracted from the drawn fine core with every other block as a schematic, and model rows the\n"
append text "real-number stage model. The residue and function rows load the stage with the next stage described\n"
append text "under Ports. Stretch rows are printed and gate nothing. The run ended $verdict.\n\n"
append text [table {Row Description Limit Figure Corner View Status} $spec_rows]
append text "\n"
foreach row $spec_rows {
    lassign $row name - - figure where - status
    if {$name eq "function_fullscale" && [string match missed* $status]} {
        append text "The stage fails the function row at ss_cold near full scale: with ±790 mV after sixteen\n"
        append text "other conversions (the stage_fullscale bench), $figure of 16 levels miss 1 LSB at $where.\n\n"
    }
}
if {[llength $open_rows]} {
    append text "Rows on the pending list, with the reason given there:\n\n"
    append text [table {Row Reason} $open_rows]
    append text "\n"
}

append text "## Area\n\n"
append text "The drawn fine core measures $area.\n"
append text "The other blocks are not drawn yet.\n\n"
if {[file exists doc/fine_core_layout.png]} {
    append text {![Layout of the fine core](fine_core_layout.png)}
    append text "\n\n"
    if {![catch {exec git log -1 --format=%h -- doc/fine_core_layout.png} picture_commit] && $picture_commit ne ""} {
        append text "*The fine core as drawn by `make layout`, pictured by scripts/layout_png.py and last committed at commit $picture_commit.*\n\n"
    } else {
        append text "*The fine core as drawn by `make layout`, pictured by scripts/layout_png.py.*\n\n"
    }
}

append text "## Residue error by level\n\n"
if {[llength $residue_rows]} {
    append text "Input-referred residue error of each level of the stage bench, in mV, against 2·Vin − D·Vref.\n"
    append text "The table gives its magnitude, as the bench prints it, and the plot its sign, from\n"
    append text "(vc + vf − (2·Vin − D·Vref)) / 2. The limit is 0.78 mV.\n\n"
    append text [table [concat {Level {Vin (mV)} D} $found] $residue_rows]
    append text "\n"
    append text "!\[Residue error against input level at each corner\](datasheet_residue.png)\n\n"
    append text "*Residue error against input level at [join $found {, }], from the stage bench of $source_run.\n"
    append text "The dashed lines are the limit.*\n\n"
} else {
    append text "The run holds no stage bench logs, so no level is listed and no residue error is drawn.\n\n"
}

append text "## Spectrum\n\n"
set needed "The plot needs spec/sndr/CORNER/samples.txt in the run folder, with one line\n"
append needed "`sample index held_V output_V` per conversion, numbered from 0, for a power-of-two count.\n\n"
if {[llength $sndr_found]} {
    append text "Spectrum of the stage model's output in the sndr bench, a coherently sampled sine of\n"
    append text "[join [lsort -unique $sndr_counts] { and }] conversions with the later stages ideal, in dBFS against a full-scale sine of ±0.8 V.\n\n"
    append text "!\[Spectrum of the sndr bench\](datasheet_sndr.png)\n\n"
    append text "*Output spectrum at [join $sndr_found { and }], from the sndr bench of $source_run.*\n\n"
    if {[llength $sndr_missing]} {
        append text "The run has no output samples of the sndr bench at [join $sndr_missing { and }], so that corner is not drawn.\n"
        append text $needed
    }
} else {
    append text "The spectrum is not drawn, because the run has no output samples of the sndr bench at\n"
    append text "[join $sndr_missing { and }]. $needed"
}

append text "## Sequencer\n\n"
if {[llength $gap_rows]} {
    append text "Gaps between phases, and between each opamp's enables and the phases, from static timing\n"
    append text "of the routed sequencer, in ns, at the slow library corner\n"
    append text "(ss, −40 °C, 1.60 V, latest delays) and the fast one (ff, −40 °C, 1.95 V, earliest delays),\n"
    append text "each with a 5 % derate.\n"
    set kept [dict get $flow_figures delay_cells_kept]
    set missing [dict get $flow_figures delay_cells_missing]
    if {$missing == 0} {
        append text "All $kept delay cells of the synthesised netlist are in the routed design.\n"
    } else {
        append text "$missing of the [expr {$kept + $missing}] delay cells of the synthesised netlist are missing from the routed design.\n"
    }
    foreach line $flow_lines {
        append text "The [string trim $line].\n"
    }
    append text "\n"
    append text [table {Gap Slow Fast} $gap_rows]
    append text "\n"
} else {
    append text "The run holds no log of the sequencer flow, so no phase gap is listed.\n\n"
}

append text "## Longer runs\n\n"
append text "These runs take hours and are not part of CI. Each make target writes a record in doc/records,\n"
append text "failures included, and the datasheet shows the last one.\n\n"
set elsewhere {
    limits ""
    mc ""
    stress "An earlier run, made before the records existed, is described in Design failures under Boot switch: device voltages over 1.89 V at the fast corners."
    crossed ""
}
foreach {target title} {
    limits "Stage from reset at the extreme corners (make limits)"
    mc "Stage over mismatch samples (make mc)"
    stress "Boot switch device voltages (make stress)"
    crossed "Crossed corners (make crossed)"
} {
    append text "### $title\n\n"
    set body [record $target]
    if {$body eq ""} {
        append text "The run has not been recorded.\n"
        if {[dict get $elsewhere $target] ne ""} {
            append text "[dict get $elsewhere $target]\n"
        }
        append text "\n"
    } else {
        append text "$body\n"
    }
}

set channel [open $output w]
puts -nonewline $channel $text
close $channel
puts "datasheet: wrote $output"
