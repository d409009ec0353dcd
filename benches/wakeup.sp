enkstage opamp wake-up, each opamp in its MDAC
.include "$ROOT/spice/mdac_coarse.spice"
.include "$ROOT/spice/mdac_fine.spice"

.param tck = 12.5n
.param gap = 0.5n
.param tedge = 100p
.param toff = 1.5n
.param tpre = {toff + gap + 1.5 * tck}
.param tphi1 = {tpre + tck}
.param trise = {tphi1 + gap}
.param tend = {tpre + 2.5 * tck}
.param tdecide = {trise + 1n}
.param vind = 0.8
.param high = {vind > 0.2 ? 1 : 0}
.param low = {vind > -0.2 ? 1 : 0}
.csparam tfinal = {tend - gap}
.save v(xcoarse.vcp) v(xcoarse.vcn) v(xcoarse.en_c) v(xcoarse.run_c)
.ic v(xfine.xdut.c1a_p)=1.075 v(xfine.xdut.c1b_p)=1.075 v(xfine.xdut.c2_p)=1.075
+ v(xfine.xdut.c1a_n)=0.725 v(xfine.xdut.c1b_n)=0.725 v(xfine.xdut.c2_n)=0.725
+ v(xfine.xdut.csa_p)=1.3 v(xfine.xdut.csb_p)=0.5 v(xfine.xdut.csa_n)=1.3 v(xfine.xdut.csb_n)=0.5
+ v(xfine.xdut.xcore.cs_top_p)=1.05 v(xfine.xdut.xcore.cs_top_n)=1.05
.save v(xfine.vfp) v(xfine.vfn) v(xfine.en_f) v(xfine.phi2be)

.subckt coarse_load_coarse out vcm far reset sample vddd vss
* CS of the fine path, crossed side, eight units
xscs out cs sample vddd vss boot_switch
xrcs vcm cs reset vddd vss boot_switch
xcs1 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs2 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs3 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs4 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs5 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs6 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs7 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs8 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
* next stage, 0.5 pF and 0.25 pF
xsnx out nx sample vddd vss boot_switch
xrnx vcm nx reset vddd vss boot_switch
xnx1 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xnx2 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xnx3 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xnx4 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xsny out ny sample vddd vss boot_switch
xrny vcm ny reset vddd vss boot_switch
xny1 ny far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xny2 ny far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
* two next-stage comparators, 30 fF each
xsk1 out k1 sample vddd vss boot_switch
xk1 k1 far sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1
xsk2 out k2 sample vddd vss boot_switch
xk2 k2 far sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1
.ends

* coarse opamp in its MDAC
.subckt coarse_wakeup

* conversion timing at 20 MS/s with one delay-cell gap

* supplies, references and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp_source vrefp_source 0 1.3
rrefp vrefp_source vrefp 10
crefp vrefp 0 200p
vrefn_source vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
crefn vrefn 0 200p
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 10
ccm vcm 0 200p

* reset level and opamp bias from the bias cell, as in the stage
vbench vbench 0 {vdd}
ibias vbench ibias 10u
xbias ibias ib_c ib_f vcmi_c vcmi_f vdda 0 bias

* input through a 50 ohm source
vinp_source vinp_source 0 {0.9 + vind / 2}
rinp vinp_source vinp 50
vinn_source vinn_source 0 {0.9 - vind / 2}
rinn vinn_source vinn 50

* Close the phase before this conversion first (en and run high until toff), so that
* every boot switch, the output clamps included, has charged its boost capacitor once.
* The opamp then stays off through phi2b and phi1, as long as in the stage.

* phases through kit buffers. run follows en through the sequencer's gap cells,
* clkdlybuf4s50_1 then clkdlybuf4s15_1 (dlygate4sd3_1 aborts at ss in ngspice).
vphi1 phi1_source 0 pwl(0 0 {tpre} 0 {tpre + tedge} {vdd} {tphi1} {vdd} {tphi1 + tedge} 0)
xphi1 phi1_source 0 0 vddd vddd phi1 sky130_fd_sc_hd__buf_4
vphi1e phi1e_source 0 pwl(0 0 {tpre} 0 {tpre + tedge} {vdd} {tphi1 - gap} {vdd} {tphi1 - gap + tedge} 0)
xphi1e phi1e_source 0 0 vddd vddd phi1e sky130_fd_sc_hd__buf_4
vphi2a phi2a_source 0 pwl(0 0 {trise} 0 {trise + tedge} {vdd} {tend} {vdd} {tend + tedge} 0)
xphi2a phi2a_source 0 0 vddd vddd phi2a sky130_fd_sc_hd__buf_4
vphi2ae phi2ae_source 0 pwl(0 0 {trise} 0 {trise + tedge} {vdd} {tend - gap} {vdd} {tend - gap + tedge} 0)
xphi2ae phi2ae_source 0 0 vddd vddd phi2ae sky130_fd_sc_hd__buf_4
ven en_source 0 pwl(0 {vdd} {toff} {vdd} {toff + tedge} 0 {trise} 0 {trise + tedge} {vdd} {tend + gap} {vdd} {tend + gap + tedge} 0)
xen en_source 0 0 vddd vddd en_c sky130_fd_sc_hd__buf_4
xgap en_c 0 0 vddd vddd en_gap sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay en_gap 0 0 vddd vddd en_late sky130_fd_sc_hd__clkdlybuf4s15_1

* run falls with the phase, one gap before en
vwindow window_source 0 pwl(0 {vdd} {toff - gap} {vdd} {toff - gap + tedge} 0 {trise} 0 {trise + tedge} {vdd} {tend} {vdd} {tend + tedge} 0)
xwindow window_source 0 0 vddd vddd window sky130_fd_sc_hd__buf_4
xrun en_late window 0 0 vddd vddd run_c sky130_fd_sc_hd__and2_1

* sub-ADC decisions for vind, one nanosecond into the phase
vhp hp_source 0 pwl(0 0 {tdecide} 0 {tdecide + tedge} {vdd * high})
vhn hn_source 0 pwl(0 0 {tdecide} 0 {tdecide + tedge} {vdd * (1 - high)})
vlp lp_source 0 pwl(0 0 {tdecide} 0 {tdecide + tedge} {vdd * low})
vln ln_source 0 pwl(0 0 {tdecide} 0 {tdecide + tedge} {vdd * (1 - low)})
xhp hp_source 0 0 vddd vddd hp sky130_fd_sc_hd__buf_2
xhn hn_source 0 0 vddd vddd hn sky130_fd_sc_hd__buf_2
xlp lp_source 0 0 vddd vddd lp sky130_fd_sc_hd__buf_2
xln ln_source 0 0 vddd vddd ln sky130_fd_sc_hd__buf_2

* device under test
xcoarse vinp vinn vcp vcn hp hn lp ln phi1 phi1e phi2a en_c run_c vrefp vrefn vcm vcmi_c ib_c
+ vdda vddd 0 mdac_coarse

* next-stage load on each side, sampled during phi2a and reset during phi1
vfar far 0 0.9
xloadp vcp vcm far phi1 phi2ae vddd 0 coarse_load_coarse
xloadn vcn vcm far phi1 phi2ae vddd 0 coarse_load_coarse

.ends coarse_wakeup

* fine opamp in its MDAC
.subckt fine_wakeup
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
ibias vdda ibias 10u
xbias ibias ib_c ib_f vcmi_c vcmi_f vdda vss bias
rload_c vdda ib_c 100k

* The summing-node reset is closed from the start, so that the operating point puts the
* summing nodes at vcmi_f. Every other floating plate starts where phi1 will drive it,
* because at a DC point they float towards a rail and their first reset would pump vcmi_f.
vphi1_src phi1_s 0 pwl(0n 0 1n 0 1.1n {vdd} 13n {vdd} 13.1n 0 51n 0 51.1n {vdd} 63n {vdd} 63.1n 0)
xbuf_phi1 phi1_s vss vss vddd vddd phi1 sky130_fd_sc_hd__buf_4
vphi1e_src phi1e_s 0 pwl(0n {vdd} 12.5n {vdd} 12.6n 0 51n 0 51.1n {vdd} 62.5n {vdd} 62.6n 0)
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

.ends fine_wakeup

xcoarse coarse_wakeup
xfine fine_wakeup

.tran 20p {max(tend, 52n)}

.control
set num_threads=1
run
* start every figure from a value that no measure can return
let t_en = 0
let t_run = 0
let cm_wake = -1
let cm_final = -1
let vc_final = -9

* locate en and read the output common mode 3 ns later
meas tran t_en when v(xcoarse.en_c)=0.9 rise=1 from=2n
meas tran t_run when v(xcoarse.run_c)=0.9 rise=1 from=2n
let cm = (v(xcoarse.vcp) + v(xcoarse.vcn)) / 2
let vc = v(xcoarse.vcp) - v(xcoarse.vcn)
let t_wake = t_en + 3n
meas tran cm_wake find cm at=$&t_wake
meas tran cm_final find cm at=$&tfinal
meas tran vc_final find vc at=$&tfinal
if (t_en < 2n | t_run < t_en)
  echo "wakeup_coarse: enable or run edge not found"
  quit 1
end
if (cm_wake < 0 | cm_final < 0 | vc_final < -5)
  echo "wakeup_coarse: output common mode not measured"
  quit 1
end
let cm_err = abs(cm_wake - cm_final) * 1000
echo "cm_err_coarse_mv = $&cm_err"
let run_delay = (t_run - t_en) * 1e9
echo "run_delay_ns = $&run_delay"
echo "cm_final_coarse_v = $&cm_final"
echo "vc_final_coarse_v = $&vc_final"

* Output common mode 3 ns after en and at the end of phi2b
meas tran en_time when v(xfine.en_f)=0.85 rise=1
meas tran end_time when v(xfine.phi2be)=0.85 fall=1
let cm = (v(xfine.vfp) + v(xfine.vfn)) / 2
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
