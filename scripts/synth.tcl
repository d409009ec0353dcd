# Sequencer synthesis to sky130_fd_sc_hd

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $::env(SEQ_NETLIST)

yosys log "synth: reading rtl/seq.sv"
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/seq.sv
yosys hierarchy -check -top seq

yosys log "synth: mapping to kit cells"
yosys synth -top seq -flatten
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys opt_clean -purge
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys splitnets -ports
yosys check -assert
yosys stat -liberty $liberty

yosys write_verilog -noattr -noexpr $output
yosys log "synth: wrote $output"
