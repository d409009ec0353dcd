enkstage sampling delay and vc skew, block runs for the stage model
.include "$ROOT/spice/mdac_fine.spice"
.include "$ROOT/benches/next_stage.sp"

* The fine MDAC with its opamp off, sampling a sine on phi1 and a vc ramp on phi2ae, each
* through 50 ohm. Its plates and CS then float until the next conversion, so the held
* values can be read after each edge. A conversion is shortened to 25 ns because no
* amplify phase runs. The held input drifts over the first dozen conversions while the
* stage settles, so the caller sets how many run.
.param tck = 12.5n
.param tconv = 25n
.param gap = 0.5n
.param tstart = 5n
.param tedge = 100p
.param conversions = 13
.param tstop = {tstart + conversions * tconv}

* input sine: amplitude, frequency and phase at tstart come from the caller
.param amplitude = 0.78
.param fin = 12.5e6
.param phase = 0.3

* vc ramp, up in the first phi2ae window and down in the second

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* phases from the bench through kit buffers, then the stage's own phase drivers
.param t1 = {tstart}
.param t2a = {tstart + tck}
.param tae = 6.5n
vphi1e_source phi1e_source 0 pulse(0 {vdd} {t1 + 2 * gap} {tedge} {tedge} {tck - 2 * gap - tedge} {tconv})
vphi1_source phi1_source 0 pulse(0 {vdd} {t1 + 2 * gap} {tedge} {tedge} {tck - gap - tedge} {tconv})
vphi2ae_source phi2ae_source 0 pulse(0 {vdd} {t2a + 3n} {tedge} {tedge} {tae} {tconv})
xb_phi1e phi1e_source 0 0 vbench vbench phi1e sky130_fd_sc_hd__buf_2
xb_phi1 phi1_source 0 0 vbench vbench phi1 sky130_fd_sc_hd__buf_2
xb_phi2ae phi2ae_source 0 0 vbench vbench phi2ae_in sky130_fd_sc_hd__buf_2
xbuf_phi1 phi1 0 0 vddd vddd phi1_core sky130_fd_sc_hd__buf_4
xbuf_phi1e phi1e 0 0 vddd vddd phi1e_core sky130_fd_sc_hd__buf_4
xbuf_phi2ae phi2ae_in 0 0 vddd vddd phi2ae sky130_fd_sc_hd__buf_4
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
xbias ibias ib_c ib_f vcmi_c vcmi_f vdda 0 bias
rload_c vdda ib_c 100k
vref_next_source vref_next_source 0 {0.575 * vdd}
rref_next vref_next_source vref_next 10
cref_next vref_next 0 200p

* input sine and vc ramp, split around vcm
vsine sine_diff 0 sin(0 {amplitude} {fin} {tstart} 0 {phase * 57.29577951})
esine_p sine_p vcm_source sine_diff 0 0.5
esine_n sine_n vcm_source sine_diff 0 -0.5
rsine_p sine_p vinp 50
rsine_n sine_n vinn 50
* The ramps run in the last two conversions, after the bias and the boot switches have
* settled. Each crosses zero at its phi2ae edge, so that a held value differs from zero by
* the slope times its delay plus its own offset, and no gain of the reading enters.
.param tfall = {t2a + 3n + tae + 1.5 * tedge + (conversions - 2) * tconv}
.param slope = 30e6
vramp ramp_diff 0 pwl(0 0 {tfall - 6n} {-6n * slope} {tfall + 2n} {2n * slope} {tfall + tconv - 6n} {6n * slope}
+ {tfall + tconv + 2n} {-2n * slope})
eramp_p ramp_p vcm_source ramp_diff 0 0.5
eramp_n ramp_n vcm_source ramp_diff 0 -0.5
rramp_p ramp_p vcp 50
rramp_n ramp_n vcn 50

* device under test and the next stage on the same phi2ae net
xfine vinp vinn vcp vcn vfp vfn 0 0 0 0 phi1_core phi1e_core 0 phi2ae 0 0 0
+ vrefp vrefn vcm vcmi_f ib_f vdda vddd 0 mdac_fine
xnext vcp vcn vfp vfn phi2ae idle vref_next vbench 0
+ vc_bottom_p vc_top_p vc_bottom_n vc_top_n vf_bottom_p vf_top_p vf_bottom_n vf_top_n next_stage

* Start the floating summing nodes at their reset level
.ic v(xfine.xcore.sum_p)={0.575 * vdd} v(xfine.xcore.sum_n)={0.575 * vdd}

.option reltol=3e-5 method=gear
.tran 20p {tstop} 0 100p
.save v(sine_diff) v(phi1e) v(xfine.reset_b) v(phi2ae_in) v(ramp_diff)
+ v(xfine.c1a_p) v(xfine.c1b_p) v(xfine.c2_p) v(xfine.c1a_n) v(xfine.c1b_n) v(xfine.c2_n)
+ v(xfine.xcore.sum_p) v(xfine.xcore.sum_n)
+ v(xfine.csa_p) v(xfine.csb_p) v(xfine.csa_n) v(xfine.csb_n)
+ v(xfine.xcore.cs_top_p) v(xfine.xcore.cs_top_n)
+ v(vc_bottom_p) v(vc_top_p) v(vc_bottom_n) v(vc_top_n)

.control
set num_threads=1
run
let bottom_p = (v(xfine.c1a_p) + v(xfine.c1b_p) + v(xfine.c2_p)) / 3
let bottom_n = (v(xfine.c1a_n) + v(xfine.c1b_n) + v(xfine.c2_n)) / 3
let bottom = bottom_p - bottom_n
let summing = v(xfine.xcore.sum_p) - v(xfine.xcore.sum_n)
let source = v(sine_diff)
let phi1e = v(phi1e)
let reset = v(xfine.reset_b)
let phi2ae = v(phi2ae_in)
let ramp = v(ramp_diff)
let cs_held = ((v(xfine.csa_n) + v(xfine.csb_n)) / 2 - v(xfine.xcore.cs_top_n)) - ((v(xfine.csa_p) + v(xfine.csb_p)) / 2 - v(xfine.xcore.cs_top_p))
let next_held = (v(vc_bottom_p) - v(vc_top_p)) - (v(vc_bottom_n) - v(vc_top_n))
set wr_singlescale
set wr_vecnames
wrdata sampling.dat source bottom summing phi1e reset phi2ae ramp cs_held next_held
quit
.endc
.end
