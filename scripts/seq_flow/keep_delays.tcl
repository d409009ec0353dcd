# Keep the delay cells

set delay_cells [get_cells -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__clkdlybuf4s*"]
set_dont_touch $delay_cells
puts "seq_flow: [llength $delay_cells] delay cells set dont_touch"
