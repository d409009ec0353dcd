* Fine MDAC

.subckt mdac_fine vinp vinn vcp vcn vfp vfn hp hn lp ln phi1 phi1e phi2a phi2ae phi2b en_f run_f
+ vrefp vrefn vcm vcmi_f ib_f vdda vddd vss

xcore vfp vfn c1a_p c1b_p c2_p csa_p csb_p c1a_n c1b_n c2_n csa_n csb_n reset_b cs_reset_b cs_connect_b
+ en_buffered enb_f run_f runb_f vcm vcmi_f ib_f vdda vss fine_core

* Input sampling, one boost circuit for each input
xsample_p vinp c1a_p c1b_p c2_p phi1 vddd vss boot_switch3
xsample_n vinn c1a_n c1b_n c2_n phi1 vddd vss boot_switch3

* Feedback capacitor to the output
xflip_p vfp c2_p phi2b vddd vss boot_switch
xflip_n vfn c2_n phi2b vddd vss boot_switch

* Coarse residue onto both halves of CS, crossed
* Each half keeps a boost circuit of its own. With one shared gate, the halves couple
* through it when they part in phi2b, and the gain moved by -0.16 %.
* These open on phi2ae with the top plate, which opens first, so that they are open before
* the coarse clamps pull vc away one gap later.
xresidue_a_p vcn csa_p phi2ae vddd vss boot_switch
xresidue_b_p vcn csb_p phi2ae vddd vss boot_switch
xresidue_a_n vcp csa_n phi2ae vddd vss boot_switch
xresidue_b_n vcp csb_n phi2ae vddd vss boot_switch

* CS bottom plates to the references
* Half a rests on vrefp and half b on vrefn in phi1 and phi2b. Their mean equals the common mode of vc,
* so the phi2a step moves no common-mode charge into vcmi_f or the summing node.
xcs_fixed phi1 phi2b vss vss vddd vddd cs_fixed sky130_fd_sc_hd__or2_2
xcs_fixed_b phi1 phi2b vss vss vddd vddd cs_fixed_b sky130_fd_sc_hd__nor2_4
xswitch_fixed_a_p csa_p cs_fixed_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=50 as=14.5 ad=14.5 ps=100.58 pd=100.58
xswitch_fixed_b_p csb_p cs_fixed vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 as=3.48 ad=3.48 ps=24.58 pd=24.58
xswitch_fixed_a_n csa_n cs_fixed_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=50 as=14.5 ad=14.5 ps=100.58 pd=100.58
xswitch_fixed_b_n csb_n cs_fixed vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 as=3.48 ad=3.48 ps=24.58 pd=24.58

* DAC decode
xdac_lp_high phi2b lp vss vss vddd vddd lp_high_b sky130_fd_sc_hd__nand2_2
xdac_ln_high phi2b ln vss vss vddd vddd ln_high_b sky130_fd_sc_hd__nand2_2
xdac_hp_high phi2b hp vss vss vddd vddd hp_high_b sky130_fd_sc_hd__nand2_2
xdac_hn_high phi2b hn vss vss vddd vddd hn_high_b sky130_fd_sc_hd__nand2_2
xdac_lp_low phi2b lp vss vss vddd vddd lp_low sky130_fd_sc_hd__and2_2
xdac_ln_low phi2b ln vss vss vddd vddd ln_low sky130_fd_sc_hd__and2_2
xdac_hp_low phi2b hp vss vss vddd vddd hp_low sky130_fd_sc_hd__and2_2
xdac_hn_low phi2b hn vss vss vddd vddd hn_low sky130_fd_sc_hd__and2_2

* DAC switches, p side
xswitch_dac_c1a_p_high c1a_p lp_high_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=50 as=14.5 ad=14.5 ps=100.58 pd=100.58
xswitch_dac_c1a_p_low c1a_p ln_low vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 as=3.48 ad=3.48 ps=24.58 pd=24.58
xswitch_dac_c1b_p_high c1b_p hp_high_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=50 as=14.5 ad=14.5 ps=100.58 pd=100.58
xswitch_dac_c1b_p_low c1b_p hn_low vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 as=3.48 ad=3.48 ps=24.58 pd=24.58

* DAC switches, n side
xswitch_dac_c1a_n_low c1a_n lp_low vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 as=3.48 ad=3.48 ps=24.58 pd=24.58
xswitch_dac_c1a_n_high c1a_n ln_high_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=50 as=14.5 ad=14.5 ps=100.58 pd=100.58
xswitch_dac_c1b_n_low c1b_n hp_low vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 as=3.48 ad=3.48 ps=24.58 pd=24.58
xswitch_dac_c1b_n_high c1b_n hn_high_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=50 as=14.5 ad=14.5 ps=100.58 pd=100.58

* Summing-node switch drives
xreset phi1e vss vss vddd vddd reset_b sky130_fd_sc_hd__inv_4
* CS's top-plate reset follows phi2ae alone through one strong inverter, so that it opens on the
* same edge as the next stage's vc switches. The plate may float in phi1 because CS is out of the loop.
xcs_reset phi2ae vss vss vddd vddd cs_reset_b sky130_fd_sc_hd__inv_8
xcs_connect phi2b vss vss vddd vddd cs_connect_b sky130_fd_sc_hd__inv_2

* Opamp enables
* The tail switch is driven through a buffer so that it closes no earlier than the load switches,
* which are driven through an inverter, to avoid pulling the outputs down at turn-on.
xen_buffer en_f vss vss vddd vddd en_buffered sky130_fd_sc_hd__buf_2
xenb en_f vss vss vddd vddd enb_f sky130_fd_sc_hd__inv_4
xrunb run_f vss vss vddd vddd runb_f sky130_fd_sc_hd__inv_2

.ends
