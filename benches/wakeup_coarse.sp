enkstage coarse opamp wake-up in its MDAC
.include "$ROOT/spice/mdac_coarse.spice"
.option num_threads=1

* conversion timing at 20 MS/s with one delay-cell gap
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
vcmi_source vcmi_source 0 {0.575 * vdd}
rcmi vcmi_source vcmi_c 3k
cvcmi vcmi_c 0 3.75p
ib_c ib_c 0 10u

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
xloadp vcp vcm far phi1 phi2ae vddd 0 coarse_load
xloadn vcn vcm far phi1 phi2ae vddd 0 coarse_load

.subckt coarse_load out vcm far reset sample vddd vss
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

.csparam tfinal = {tend - gap}
.save v(vcp) v(vcn) v(en_c) v(run_c)
.tran 20p {tend + 2n}

.control
* start every figure from a value that no measure can return
let t_en = 0
let t_run = 0
let cm_wake = -1
let cm_final = -1
let vc_final = -9
run

* locate en and read the output common mode 3 ns later
meas tran t_en when v(en_c)=0.9 rise=1 from=2n
meas tran t_run when v(run_c)=0.9 rise=1 from=2n
let cm = (v(vcp) + v(vcn)) / 2
let vc = v(vcp) - v(vcn)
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
quit 0
.endc
.end
