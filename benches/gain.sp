enkstage gain bench, stage_core with bench phases
.include "$ROOT/spice/subadc.spice"
.include "$ROOT/spice/mdac_coarse.spice"
.include "$ROOT/spice/mdac_fine.spice"
.include "$ROOT/spice/stage_core.spice"
.include "$ROOT/benches/next_stage.sp"

* timing as the sequencer makes it at 20 MS/s, one delay-cell gap
.param tck = 12.5n
.param tconv = {4 * tck}
.param gap = 0.5n
.param tstart = 5n
.param tedge = 100p
.param tstop = {tstart + 3 * tconv + 3 * gap + 4n}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* phases from the bench through kit buffers
.param t1 = {tstart}
.param t2a = {tstart + tck}
.param t2b = {tstart + 2.5 * tck}
.param t3 = {tstart + tconv}
vphi1e_source phi1e_source 0 pulse(0 {vdd} {t1 + 2 * gap} {tedge} {tedge} {t2a - t1 - 2 * gap - tedge} {tconv})
vphi1_source phi1_source 0 pulse(0 {vdd} {t1 + 2 * gap} {tedge} {tedge} {t2a - t1 - gap - tedge} {tconv})
vphi2ae_source phi2ae_source 0 pulse(0 {vdd} {t2a + 2 * gap} {tedge} {tedge} {t2b - t2a - 2 * gap - tedge} {tconv})
vphi2a_source phi2a_source 0 pulse(0 {vdd} {t2a + 2 * gap} {tedge} {tedge} {t2b - t2a - gap - tedge} {tconv})
ven_c_source en_c_source 0 pulse(0 {vdd} {t2a + 2 * gap} {tedge} {tedge} {t2b - t2a - tedge} {tconv})
vrun_c_source run_c_source 0 pulse(0 {vdd} {t2a + 3 * gap} {tedge} {tedge} {t2b - t2a - 2 * gap - tedge} {tconv})
vphi2be_source phi2be_source 0 pulse(0 {vdd} {t2b + 2 * gap} {tedge} {tedge} {t3 - t2b - 2 * gap - tedge} {tconv})
vphi2b_source phi2b_source 0 pulse(0 {vdd} {t2b + 2 * gap} {tedge} {tedge} {t3 - t2b - gap - tedge} {tconv})
ven_f_source en_f_source 0 pulse(0 {vdd} {t2b + 2 * gap} {tedge} {tedge} {t3 - t2b - tedge} {tconv})
vrun_f_source run_f_source 0 pulse(0 {vdd} {t2b + 3 * gap} {tedge} {tedge} {t3 - t2b - 2 * gap - tedge} {tconv})
vstrobe_source strobe_source 0 pulse(0 {vdd} {t2a + 2 * gap} {tedge} {tedge} {t3 - t2a - tedge} {tconv})
xb_phi1e phi1e_source 0 0 vbench vbench phi1e sky130_fd_sc_hd__buf_2
xb_phi1 phi1_source 0 0 vbench vbench phi1 sky130_fd_sc_hd__buf_2
xb_phi2ae phi2ae_source 0 0 vbench vbench phi2ae_in sky130_fd_sc_hd__buf_2
xb_phi2a phi2a_source 0 0 vbench vbench phi2a sky130_fd_sc_hd__buf_2
xb_en_c en_c_source 0 0 vbench vbench en_c sky130_fd_sc_hd__buf_2
xb_run_c run_c_source 0 0 vbench vbench run_c sky130_fd_sc_hd__buf_2
xb_phi2be phi2be_source 0 0 vbench vbench phi2be_in sky130_fd_sc_hd__buf_2
xb_phi2b phi2b_source 0 0 vbench vbench phi2b sky130_fd_sc_hd__buf_2
xb_en_f en_f_source 0 0 vbench vbench en_f sky130_fd_sc_hd__buf_2
xb_run_f run_f_source 0 0 vbench vbench run_f sky130_fd_sc_hd__buf_2
xb_strobe strobe_source 0 0 vbench vbench strobe sky130_fd_sc_hd__buf_2

* references and bias
vrefp_source vrefp_source 0 1.3
rrefp vrefp_source vrefp 10
crefp vrefp 0 200p
vrefn_source vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
crefn vrefn 0 200p
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 10
ccm vcm 0 200p
ibias vbench ibias 10u
vref_next_source vref_next_source 0 {0.575 * vdd}
rref_next vref_next_source vref_next 10
cref_next vref_next 0 200p

* one warm-up level, then two levels inside D = 0
.param tchange = {1.5 * tck}
vinput input_diff 0 pwl(0 0 {t1 + tck + tchange} 0 {t1 + tck + tchange + 1n} 0.15
+ {t1 + tconv + tck + tchange} 0.15 {t1 + tconv + tck + tchange + 1n} -0.15)
einput_p vinp_source vcm_source input_diff 0 0.5
einput_n vinn_source vcm_source input_diff 0 -0.5
rsource_p vinp_source vinp 50
rsource_n vinn_source vinn 50

* device under test
xdut vinp vinn vcp vcn vfp vfn phi2ae phi2be d_hi d_lo
+ phi1 phi1e phi2a phi2ae_in phi2b phi2be_in en_c run_c en_f run_f strobe
+ vrefp vrefn vcm ibias vdda vddd 0 stage_core

* next stage, sampling vc on phi2ae and vf on phi2be
xnext vcp vcn vfp vfn phi2ae phi2be vref_next vbench 0
+ vc_bottom_p vc_top_p vc_bottom_n vc_top_n vf_bottom_p vf_top_p vf_bottom_n vf_top_n next_stage

* Start the floating summing nodes at their reset level, as a powered-up stage
* has them, rather than where the operating point leaves them
.ic v(xdut.xcoarse.sump)={0.575 * vdd} v(xdut.xcoarse.sumn)={0.575 * vdd}
+ v(xdut.xfine.xcore.sum_p)={0.575 * vdd} v(xdut.xfine.xcore.sum_n)={0.575 * vdd}
+ v(xdut.xfine.xcore.cs_top_p)={0.575 * vdd} v(xdut.xfine.xcore.cs_top_n)={0.575 * vdd}

* Residues and gain need reltol = 5e-5 with trapezoidal integration to stay within
* 0.05 mV and 0.005 % of a gear run at 1e-5; at the run default of 1e-4 the gain moves by 0.006 %.
.option reltol=5e-5 method=trap
.tran 20p {tstop} 0 100p
.save v(vinp_source) v(vinn_source) v(vc_bottom_p) v(vc_top_p) v(vc_bottom_n) v(vc_top_n) v(vf_bottom_p) v(vf_top_p) v(vf_bottom_n) v(vf_top_n) v(d_hi) v(d_lo)
+ v(phi1) v(phi1e) v(phi2a) v(phi2ae) v(phi2b) v(phi2be) v(vdda) v(vddd) i(vdda) i(vddd)

.control
set num_threads=1
run
let vchp = v(vc_bottom_p) - v(vc_top_p)
let vchn = v(vc_bottom_n) - v(vc_top_n)
let vfhp = v(vf_bottom_p) - v(vf_top_p)
let vfhn = v(vf_bottom_n) - v(vf_top_n)
let vinp = v(vinp_source)
let vinn = v(vinn_source)
let i_vdda = i(vdda)
let i_vddd = i(vddd)
set wr_singlescale
set wr_vecnames
wrdata stage.dat vinp vinn vchp vchn vfhp vfhn v(d_hi) v(d_lo) v(phi1) v(phi1e) v(phi2a) v(phi2ae) v(phi2b) v(phi2be) v(vdda) v(vddd) i_vdda i_vddd
quit
.endc
.end
