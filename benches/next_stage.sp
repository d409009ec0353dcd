* next stage input: bottom-plate sampling of vc and vf

* Both switches of each capacitor open on phi2ae or phi2be. The top plates go
* through the same lvt switch and inverter as CS's top plate in fine_core, which
* open before the input boot switches. The held value is bottom minus top.
* vref is the top-plate level, 0.575*vdd in every bench. The switches' lag follows it: CS's
* top plates sit at vcmi_f, 0.1 V higher at ss_cold, where CS samples vc about 0.2 ns later,
* and with vref on vcm (0.9 V) the stage misses the residue limit at tt.
.subckt next_stage vcp vcn vfp vfn phi2ae phi2be vref vdd vss
+ vc_bottom_p vc_top_p vc_bottom_n vc_top_n vf_bottom_p vf_top_p vf_bottom_n vf_top_n

* top-plate switch drives
xtop_drive_c phi2ae vss vss vdd vdd top_c_b sky130_fd_sc_hd__inv_8
xtop_drive_f phi2be vss vss vdd vdd top_f_b sky130_fd_sc_hd__inv_8

* vc: 0.5 pF pair, 0.25 pF for the next coarse MDAC, two comparators of 30 fF
xin_vc_p vcp vc_bottom_p phi2ae vdd vss boot_switch
xin_vc_n vcn vc_bottom_n phi2ae vdd vss boot_switch
xtop_vc_p vc_top_p top_c_b vref vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=60 nf=6
+ as=11.6 ad=8.7 ps=82.32 pd=61.74
xtop_vc_n vc_top_n top_c_b vref vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=60 nf=6
+ as=11.6 ad=8.7 ps=82.32 pd=61.74
xcap_vc_p1 vc_top_p vc_bottom_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcap_vc_p2 vc_top_p vc_bottom_p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcap_vc_p3 vc_top_p vc_bottom_p sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xcap_vc_p4 vc_top_p vc_bottom_p sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xcap_vc_n1 vc_top_n vc_bottom_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcap_vc_n2 vc_top_n vc_bottom_n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcap_vc_n3 vc_top_n vc_bottom_n sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xcap_vc_n4 vc_top_n vc_bottom_n sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87

* vf: 0.5 pF pair
xin_vf_p vfp vf_bottom_p phi2be vdd vss boot_switch
xin_vf_n vfn vf_bottom_n phi2be vdd vss boot_switch
xtop_vf_p vf_top_p top_f_b vref vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=60 nf=6
+ as=11.6 ad=8.7 ps=82.32 pd=61.74
xtop_vf_n vf_top_n top_f_b vref vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=60 nf=6
+ as=11.6 ad=8.7 ps=82.32 pd=61.74
xcap_vf_p vf_top_p vf_bottom_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcap_vf_n vf_top_n vf_bottom_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.ends next_stage
