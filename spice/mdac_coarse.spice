* Coarse MDAC

.subckt mdac_coarse vinp vinn vcp vcn hp hn lp ln phi1 phi1e phi2a en_c run_c vrefp vrefn vcm vcmi_c ib_c vdda vddd vss

* Opamp and its enables
XOTA sumn sump vcp vcn vcm ib_c en_c enb run_c runb vdda vss ota_coarse
XENB en_c vss vss vddd vddd enb sky130_fd_sc_hd__inv_4
XRUNB run_c vss vss vddd vddd runb sky130_fd_sc_hd__inv_2

* Capacitor units, top plates on the summing nodes
XC1AP sump bap sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XC1BP sump bbp sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XC2AP sump bfp sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XC2BP sump bfp sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XC1AN sumn ban sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XC1BN sumn bbn sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XC2AN sumn bfn sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
XC2BN sumn bfn sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1

* Bottom-plate parasitics, estimated at 5% of each 125 fF unit
CPAP bap vss 6.25f
CPBP bbp vss 6.25f
CPFP bfp vss 12.5f
CPAN ban vss 6.25f
CPBN bbn vss 6.25f
CPFN bfn vss 12.5f

* Wire loads, estimated
CWSP sump vss 5f
CWSN sumn vss 5f
CWOP vcp vss 15f
CWON vcn vss 15f

* Sampling through boot switches, one boost circuit for each input
XSP vinp bap bbp bfp phi1 vddd vss boot_switch3
XSN vinn ban bbn bfn phi1 vddd vss boot_switch3

* Summing-node reset, opened first by phi1e
XRS vcmi_c sump sumn phi1e vddd vss boot_switch2

* Reset-level reservoir
* Each reset boot switch takes about 0.5 pC from vcmi_c as it closes. Without local
* charge, the bias buffer's 3 kohm output lets the reset level sag by over 100 mV at ss_cold.
XCRA vcmi_c vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1
XCRB vcmi_c vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1

* Feedback capacitors flipped to the outputs
XFBP vcp bfp phi2a vddd vss boot_switch
XFBN vcn bfn phi2a vddd vss boot_switch

* Output clamps, closed while run_c is low
XKO vcm vcp vcn runb vddd vss boot_switch2

* DAC selects, gated by phi2a so they act only on a held decision
XGLP phi2a lp vss vss vddd vddd on_lp sky130_fd_sc_hd__and2_1
XGLN phi2a ln vss vss vddd vddd on_ln sky130_fd_sc_hd__and2_1
XGHP phi2a hp vss vss vddd vddd on_hp sky130_fd_sc_hd__and2_1
XGHN phi2a hn vss vss vddd vddd on_hn sky130_fd_sc_hd__and2_1
XBLP phi2a lp vss vss vddd vddd onb_lp sky130_fd_sc_hd__nand2_1
XBLN phi2a ln vss vss vddd vddd onb_ln sky130_fd_sc_hd__nand2_1
XBHP phi2a hp vss vss vddd vddd onb_hp sky130_fd_sc_hd__nand2_1
XBHN phi2a hn vss vss vddd vddd onb_hn sky130_fd_sc_hd__nand2_1

* DAC switches, PMOS to vrefp and NMOS to vrefn so that each sees a rail-side level
XDAPP bap onb_lp vrefp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDAPN bap on_ln vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XDBPP bbp onb_hp vrefp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDBPN bbp on_hn vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XDANN ban on_lp vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XDANP ban onb_ln vrefp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDBNN bbn on_hp vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XDBNP bbn onb_hn vrefp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends
