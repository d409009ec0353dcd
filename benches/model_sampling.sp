enkstage sampling delay and vc skew, block runs for the stage model
.include "$ROOT/spice/subadc.spice"
.include "$ROOT/spice/mdac_coarse.spice"
.include "$ROOT/spice/mdac_fine.spice"
.include "$ROOT/spice/stage_core.spice"
.include "$ROOT/benches/next_stage.sp"

* timing at 20 MS/s with one delay-cell gap, as in the gain bench
.param tck = 12.5n
.param tconv = {4 * tck}
.param gap = 0.5n
.param tstart = 5n
.param tedge = 100p
.param conversions = 9
.param tstop = {tstart + conversions * tconv}

* input sine: amplitude, frequency and phase at tstart come from the caller
.param amplitude = 0.78
.param fin = 8.75e6
.param phase = 0.3

* one ramp per phi2a window for the skew path, up then down
.param ramp = 0.6

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* sampling phases from the bench through kit buffers
.param t1 = {tstart}
.param t2a = {tstart + tck}
.param t2b = {tstart + 2.5 * tck}
.param t3 = {tstart + tconv}
vphi1e_source phi1e_source 0 pulse(0 {vdd} {t1 + 2 * gap} {tedge} {tedge} {t2a - t1 - 2 * gap - tedge} {tconv})
vphi1_source phi1_source 0 pulse(0 {vdd} {t1 + 2 * gap} {tedge} {tedge} {t2a - t1 - gap - tedge} {tconv})
vphi2ae_source phi2ae_source 0 pulse(0 {vdd} {t2a + 2 * gap} {tedge} {tedge} {t2b - t2a - 2 * gap - tedge} {tconv})
xb_phi1e phi1e_source 0 0 vbench vbench phi1e sky130_fd_sc_hd__buf_2
xb_phi1 phi1_source 0 0 vbench vbench phi1 sky130_fd_sc_hd__buf_2
xb_phi2ae phi2ae_source 0 0 vbench vbench phi2ae_in sky130_fd_sc_hd__buf_2
vidle idle 0 0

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

* Sampling path: the whole stage_core with both opamps off and no amplify phase, so that
* every input switch and capacitor loads the 50 ohm source as in phi1. The held value of
* each conversion stays on the floating fine plates until the next phi1.
vsine sine_diff 0 sin(0 {amplitude} {fin} {tstart} 0 {phase * 180 / pi})
esine_p sine_p vcm_source sine_diff 0 0.5
esine_n sine_n vcm_source sine_diff 0 -0.5
rsine_p sine_p vinp 50
rsine_n sine_n vinn 50
xsample vinp vinn vcp_idle vcn_idle vfp_idle vfn_idle phi2ae_idle phi2be_idle d_hi d_lo
+ phi1 phi1e idle idle idle idle idle idle idle idle idle
+ vrefp vrefn vcm ibias vdda vddd 0 stage_core
xnext_idle vcp_idle vcn_idle vfp_idle vfn_idle phi2ae_idle phi2be_idle vref_next vbench 0
+ ic_bp ic_tp ic_bn ic_tn if_bp if_tp if_bn if_tn next_stage

* Skew path: the fine MDAC and the next stage on one phi2ae net driven as in stage_core,
* vc ramped through 50 ohm. CS holds vc when its top plate opens, the next stage when its own does.
xbuf_phi1 phi1 0 0 vddd vddd phi1_core sky130_fd_sc_hd__buf_4
xbuf_phi1e phi1e 0 0 vddd vddd phi1e_core sky130_fd_sc_hd__buf_4
xbuf_phi2ae phi2ae_in 0 0 vddd vddd phi2ae sky130_fd_sc_hd__buf_4
xbias ibias_skew ib_c_skew ib_f_skew vcmi_c_skew vcmi_f_skew vdda 0 bias
ibias_skew vbench ibias_skew 10u
rload_c vdda ib_c_skew 100k
vinp_static vinp_static 0 0.9
vinn_static vinn_static 0 0.9
.param tr1 = {t2a + 2 * gap}
.param tr2 = {t2b}
vramp ramp_diff 0 pwl(0 0 {tr1} {-ramp / 2} {tr2} {ramp / 2} {tr1 + tconv} {ramp / 2} {tr2 + tconv} {-ramp / 2})
eramp_p ramp_p vcm_source ramp_diff 0 0.5
eramp_n ramp_n vcm_source ramp_diff 0 -0.5
rramp_p ramp_p vcp 50
rramp_n ramp_n vcn 50
xfine vinp_static vinn_static vcp vcn vfp vfn 0 0 0 0 phi1_core phi1e_core 0 phi2ae 0 0 0
+ vrefp vrefn vcm vcmi_f_skew ib_f_skew vdda vddd 0 mdac_fine
xnext vcp vcn vfp vfn phi2ae idle vref_next vbench 0
+ vc_bottom_p vc_top_p vc_bottom_n vc_top_n vf_bottom_p vf_top_p vf_bottom_n vf_top_n next_stage

* Start the floating summing nodes at their reset level
.ic v(xsample.xfine.xcore.sum_p)={0.575 * vdd} v(xsample.xfine.xcore.sum_n)={0.575 * vdd}
+ v(xsample.xcoarse.sump)={0.575 * vdd} v(xsample.xcoarse.sumn)={0.575 * vdd}

.option reltol=3e-5 method=gear
.tran 20p {tstop} 0 100p
.save v(sine_diff) v(phi1e) v(phi1) v(phi2ae_in) v(ramp_diff)
+ v(xsample.xfine.c1a_p) v(xsample.xfine.c1b_p) v(xsample.xfine.c2_p)
+ v(xsample.xfine.c1a_n) v(xsample.xfine.c1b_n) v(xsample.xfine.c2_n)
+ v(xsample.xfine.xcore.sum_p) v(xsample.xfine.xcore.sum_n)
+ v(xfine.csa_p) v(xfine.csb_p) v(xfine.csa_n) v(xfine.csb_n)
+ v(xfine.xcore.cs_top_p) v(xfine.xcore.cs_top_n)
+ v(vc_bottom_p) v(vc_top_p) v(vc_bottom_n) v(vc_top_n)

.control
set num_threads=1
run
let bottom_p = (v(xsample.xfine.c1a_p) + v(xsample.xfine.c1b_p) + v(xsample.xfine.c2_p)) / 3
let bottom_n = (v(xsample.xfine.c1a_n) + v(xsample.xfine.c1b_n) + v(xsample.xfine.c2_n)) / 3
let bottom = bottom_p - bottom_n
let summing = v(xsample.xfine.xcore.sum_p) - v(xsample.xfine.xcore.sum_n)
let source = v(sine_diff)
let phi1e = v(phi1e)
let phi1 = v(phi1)
let phi2ae = v(phi2ae_in)
let ramp = v(ramp_diff)
let cs_held = ((v(xfine.csa_n) + v(xfine.csb_n)) / 2 - v(xfine.xcore.cs_top_n)) - ((v(xfine.csa_p) + v(xfine.csb_p)) / 2 - v(xfine.xcore.cs_top_p))
let next_held = (v(vc_bottom_p) - v(vc_top_p)) - (v(vc_bottom_n) - v(vc_top_n))
set wr_singlescale
set wr_vecnames
wrdata sampling.dat source bottom summing phi1e phi1 phi2ae ramp cs_held next_held
quit
.endc
.end
