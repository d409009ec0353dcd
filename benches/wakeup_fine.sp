* Fine opamp wake-up in its MDAC
.option num_threads=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/netlist/fine_core.spice
.include build/netlist/boot_switch.spice
.include spice/mdac_fine.spice
.param vdd=1.8
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 10
ccm vcm 0 200p
vrefp_src vrefp_s 0 1.3
rrefp vrefp_s vrefp 5
vrefn_src vrefn_s 0 0.5
rrefn vrefn_s vrefn 5
vcmif_src vcmif_s 0 {0.575 * vdd}
rcmif vcmif_s vcmi_f 5k
cvcmif vcmi_f 0 10p

* Start the floating summing and CS top-plate nodes at vcmi_f, as after earlier conversions.
* At a DC point they float up towards vdda, and their first reset would pump vcmi_f far off.
.ic v(xdut.xcore.sum_p)={0.575 * vdd} v(xdut.xcore.sum_n)={0.575 * vdd}
+ v(xdut.xcore.cs_top_p)={0.575 * vdd} v(xdut.xcore.cs_top_n)={0.575 * vdd}
iib ib_f 0 10u
vphi1_src phi1_s 0 pwl(0n 0 1n 0 1.1n {vdd} 13n {vdd} 13.1n 0 51n 0 51.1n {vdd} 63n {vdd} 63.1n 0)
xbuf_phi1 phi1_s vss vss vddd vddd phi1 sky130_fd_sc_hd__buf_4
vphi1e_src phi1e_s 0 pwl(0n 0 1n 0 1.1n {vdd} 12.5n {vdd} 12.6n 0 51n 0 51.1n {vdd} 62.5n {vdd} 62.6n 0)
xbuf_phi1e phi1e_s vss vss vddd vddd phi1e sky130_fd_sc_hd__buf_4
vphi2a_src phi2a_s 0 pwl(0n 0 13.5n 0 13.6n {vdd} 31.75n {vdd} 31.85n 0 63.5n 0 63.6n {vdd} 81.75n {vdd} 81.85n 0)
xbuf_phi2a phi2a_s vss vss vddd vddd phi2a sky130_fd_sc_hd__buf_4
vphi2ae_src phi2ae_s 0 pwl(0n 0 13.5n 0 13.6n {vdd} 31.25n {vdd} 31.35n 0 63.5n 0 63.6n {vdd} 81.25n {vdd} 81.35n 0)
xbuf_phi2ae phi2ae_s vss vss vddd vddd phi2ae sky130_fd_sc_hd__buf_4
vphi2b_src phi2b_s 0 pwl(0n 0 32.25n 0 32.35n {vdd} 50.5n {vdd} 50.6n 0 82.25n 0 82.35n {vdd} 100.5n {vdd} 100.6n 0)
xbuf_phi2b phi2b_s vss vss vddd vddd phi2b sky130_fd_sc_hd__buf_4
vphi2be_src phi2be_s 0 pwl(0n 0 32.25n 0 32.35n {vdd} 50n {vdd} 50.1n 0 82.25n 0 82.35n {vdd} 100n {vdd} 100.1n 0)
xbuf_phi2be phi2be_s vss vss vddd vddd phi2be sky130_fd_sc_hd__buf_4
ven_raw_src en_raw_s 0 pwl(0n 0 32.25n 0 32.35n {vdd} 50.5n {vdd} 50.6n 0 82.25n 0 82.35n {vdd} 100.5n {vdd} 100.6n 0)
xbuf_en_raw en_raw_s vss vss vddd vddd en_raw sky130_fd_sc_hd__buf_4
vdec_src dec_s 0 pwl(0n 0 14.5n 0 14.6n {vdd} 51n {vdd} 51.1n 0 64.5n 0 64.6n {vdd} 101n {vdd} 101.1n 0)
xbuf_dec dec_s vss vss vddd vddd dec sky130_fd_sc_hd__buf_4
xdly_long en_raw vss vss vddd vddd en_mid sky130_fd_sc_hd__clkdlybuf4s50_1
xdly_short en_mid vss vss vddd vddd en_dly sky130_fd_sc_hd__clkdlybuf4s15_1
xen en_raw en_dly vss vss vddd vddd en_f sky130_fd_sc_hd__or2_2
xrun en_raw en_dly vss vss vddd vddd run_f sky130_fd_sc_hd__and2_2
vhp_src hp_s 0 pwl(0n 0 14.5n 0 14.6n {vdd} 51n {vdd} 51.1n 0 64.5n 0 64.6n {vdd} 101n {vdd} 101.1n 0)
xbuf_hp hp_s vss vss vddd vddd hp sky130_fd_sc_hd__buf_2
vhn_src hn_s 0 pwl(0n 0)
xbuf_hn hn_s vss vss vddd vddd hn sky130_fd_sc_hd__buf_2
vlp_src lp_s 0 pwl(0n 0 14.5n 0 14.6n {vdd} 51n {vdd} 51.1n 0 64.5n 0 64.6n {vdd} 101n {vdd} 101.1n 0)
xbuf_lp lp_s vss vss vddd vddd lp sky130_fd_sc_hd__buf_2
vln_src ln_s 0 pwl(0n 0)
xbuf_ln ln_s vss vss vddd vddd ln sky130_fd_sc_hd__buf_2
vinp_src vinp_s 0 pwl(0n 1.075 20n 1.075 21n 1.075)
rinp vinp_s vinp 100
vinn_src vinn_s 0 pwl(0n 0.725 20n 0.725 21n 0.725)
rinn vinn_s vinn 100
vcp_src vcp_s 0 pwl(0n 0.9 14n 0.9 17n 0.8525 33n 0.8525 34n 0.9 64n 0.9 67n 0.8525 83n 0.8525 84n 0.9)
rvcp vcp_s vcp 300
vcn_src vcn_s 0 pwl(0n 0.9 14n 0.9 17n 0.9475 33n 0.9475 34n 0.9 64n 0.9 67n 0.9475 83n 0.9475 84n 0.9)
rvcn vcn_s vcn 300
xdut vinp vinn vcp vcn vfp vfn hp hn lp ln phi1 phi1e phi2a phi2ae phi2b en_f run_f vrefp vrefn vcm vcmi_f ib_f vdda vddd vss mdac_fine
xnext_p vfp nsp phi2be vddd vss boot_switch
xnext_n vfn nsn phi2be vddd vss boot_switch
xcnp0 nsp vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
xcnp1 nsp vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
xcnp2 nsp vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
xcnp3 nsp vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
xcnn0 nsn vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
xcnn1 nsn vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
xcnn2 nsn vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
xcnn3 nsn vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
.save v(vfp) v(vfn) v(en_f) v(phi2be)
.tran 20p 52n
.control
run

* Output common mode 3 ns after en and at the end of phi2b
meas tran en_time when v(en_f)=0.85 rise=1
meas tran end_time when v(phi2be)=0.85 fall=1
let cm = (v(vfp) + v(vfn)) / 2
let early_time = en_time + 3e-9
let final_time = end_time - 0.1e-9
meas tran cm_early find cm at=$&early_time
meas tran cm_final find cm at=$&final_time
let cm_err = abs(cm_early - cm_final) * 1000
echo "cm_early_v = $&cm_early"
echo "cm_final_v = $&cm_final"
echo "cm_err_fine_mv = $&cm_err"
.endc

.end
