# Sequencer netlist against the kit's CDL

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set netlist $::env(SEQ_NETLIST)
set output $::env(SEQ_CDL)

# Read the kit views and the synthesised netlist
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $netlist
link_design seq

# Tie the cells' supply and well pins to the stage's logic supply
set block [ord::get_db_block]
foreach {name type} {vddd POWER vss GROUND} {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType $type
    odb::dbBTerm_create $net $name
}
add_global_connection -net vddd -pin_pattern {^VPWR$} -power
add_global_connection -net vddd -pin_pattern {^VPB$}
add_global_connection -net vss -pin_pattern {^VGND$} -ground
add_global_connection -net vss -pin_pattern {^VNB$}
global_connect

# Write the transistor-level netlist
write_cdl -masters $kit/cdl/sky130_fd_sc_hd.cdl $output.raw

# Flatten escaped bus and hierarchy names for ngspice and netgen
set channel [open $output.raw]
set text [read $channel]
close $channel
set text [string map {"\\\[" _ "\\\]" "" "\\\." _ "\\" ""} $text]
regsub -all {([A-Za-z0-9_])\.([A-Za-z])} $text {\1_\2} text
set channel [open $output w]
puts -nonewline $channel $text
close $channel
file delete $output.raw
if {![regexp -line {^\.SUBCKT seq .*} $text] || ![regexp {\mvddd\M} $text] || ![regexp {\mvss\M} $text]} {
    puts stderr "cdl: $output has no vddd or vss port"
    exit 1
}
puts "cdl: wrote $output"
exit
