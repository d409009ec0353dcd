* enkstage stage testbench body

.include "$ROOT/build/seq/seq.cdl"
.include "$ROOT/spice/subadc.spice"
.include "$ROOT/spice/mdac_coarse.spice"
.include "$ROOT/spice/mdac_fine.spice"
.include "$ROOT/spice/stage_core.spice"
.include "$ROOT/benches/next_stage.sp"
.include "$ROOT/spice/enkstage.spice"

* timing: reset released half a period before the first conversion
.param tck = {1 / fclk4}
.param tconv = {4 * tck}
.param tclock = 250n
.param trelease = {tclock + 1.5 * tck}
.param tfirst = {tclock + 2 * tck}
.param tchange = {1.5 * tck}
.param tstop = {tfirst + conversions * tconv + 1.2 * tck}

* supplies ramped from zero
vdda vdda 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vdd})
vbench vbench 0 {vdd}

* clock and reset through kit buffers on the bench supply
vclock clock_source 0 pulse(0 {vdd} {tclock} 100p 100p {tck / 2 - 100p} {tck})
xclock clock_source 0 0 vbench vbench clk4 sky130_fd_sc_hd__clkbuf_4
vreset reset_source 0 pwl(0 0 {trelease} 0 {trelease + 200p} {vdd})
xreset reset_source 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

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

* input levels l0 to l19 and their count come from the deck that includes this body
* Changes after the last conversion fall beyond the stop time, so a deck of 18 never applies l18 and l19.
.param tr = 1n
.param t1 = {tfirst + 0 * tconv + tchange}
.param t2 = {tfirst + 1 * tconv + tchange}
.param t3 = {tfirst + 2 * tconv + tchange}
.param t4 = {tfirst + 3 * tconv + tchange}
.param t5 = {tfirst + 4 * tconv + tchange}
.param t6 = {tfirst + 5 * tconv + tchange}
.param t7 = {tfirst + 6 * tconv + tchange}
.param t8 = {tfirst + 7 * tconv + tchange}
.param t9 = {tfirst + 8 * tconv + tchange}
.param t10 = {tfirst + 9 * tconv + tchange}
.param t11 = {tfirst + 10 * tconv + tchange}
.param t12 = {tfirst + 11 * tconv + tchange}
.param t13 = {tfirst + 12 * tconv + tchange}
.param t14 = {tfirst + 13 * tconv + tchange}
.param t15 = {tfirst + 14 * tconv + tchange}
.param t16 = {tfirst + 15 * tconv + tchange}
.param t17 = {tfirst + 16 * tconv + tchange}
.param t18 = {conversions > 18 ? tfirst + 17 * tconv + tchange : tstop + 1 * tconv}
.param t19 = {conversions > 19 ? tfirst + 18 * tconv + tchange : tstop + 2 * tconv}
vinput input_diff 0 pwl(0 {l0} {t1} {l0} {t1 + tr} {l1} {t2} {l1} {t2 + tr} {l2}
+ {t3} {l2} {t3 + tr} {l3} {t4} {l3} {t4 + tr} {l4} {t5} {l4} {t5 + tr} {l5}
+ {t6} {l5} {t6 + tr} {l6} {t7} {l6} {t7 + tr} {l7} {t8} {l7} {t8 + tr} {l8}
+ {t9} {l8} {t9 + tr} {l9} {t10} {l9} {t10 + tr} {l10} {t11} {l10} {t11 + tr} {l11}
+ {t12} {l11} {t12 + tr} {l12} {t13} {l12} {t13 + tr} {l13} {t14} {l13} {t14 + tr} {l14}
+ {t15} {l14} {t15 + tr} {l15} {t16} {l15} {t16 + tr} {l16} {t17} {l16} {t17 + tr} {l17}
+ {t18} {l17} {t18 + tr} {l18} {t19} {l18} {t19 + tr} {l19})

* Split the level around vcm; the 50 ohm resistors are the source impedance
einput_p vinp_source vcm_source input_diff 0 0.5
einput_n vinn_source vcm_source input_diff 0 -0.5
rsource_p vinp_source vinp 50
rsource_n vinn_source vinn 50

* device under test
xdut vinp vinn vcp vcn vfp vfn phi2ae phi2be d_hi d_lo clk4 rst_n vrefp vrefn vcm ibias
+ vdda vddd 0 enkstage

* next stage, sampling vc on phi2ae and vf on phi2be
xnext vcp vcn vfp vfn phi2ae phi2be vref_next vbench 0
+ vc_bottom_p vc_top_p vc_bottom_n vc_top_n vf_bottom_p vf_top_p vf_bottom_n vf_top_n next_stage

* With trapezoidal integration every residue stays within 0.01 mV of a gear run at
* reltol = 3e-5, which the gain bench's convergence runs put within 0.0011 % of one at 1e-5.
.option reltol=1e-4 method=trap
.tran 20p {tstop} 0 500p
.save v(vinp_source) v(vinn_source) v(vc_bottom_p) v(vc_top_p) v(vc_bottom_n) v(vc_top_n) v(vf_bottom_p) v(vf_top_p) v(vf_bottom_n) v(vf_top_n) v(d_hi) v(d_lo)
+ v(xdut.phi1) v(xdut.phi1e) v(xdut.phi2a) v(xdut.phi2ae_seq) v(xdut.phi2b) v(xdut.phi2be_seq)
+ v(vdda) v(vddd) i(vdda) i(vddd)

.control
set num_threads=1
run
let vchp = v(vc_bottom_p) - v(vc_top_p)
let vchn = v(vc_bottom_n) - v(vc_top_n)
let vfhp = v(vf_bottom_p) - v(vf_top_p)
let vfhn = v(vf_bottom_n) - v(vf_top_n)
let vinp = v(vinp_source)
let vinn = v(vinn_source)
let phi1 = v(xdut.phi1)
let phi1e = v(xdut.phi1e)
let phi2a = v(xdut.phi2a)
let phi2ae = v(xdut.phi2ae_seq)
let phi2b = v(xdut.phi2b)
let phi2be = v(xdut.phi2be_seq)
let i_vdda = i(vdda)
let i_vddd = i(vddd)
set wr_singlescale
set wr_vecnames
wrdata stage.dat vinp vinn vchp vchn vfhp vfhn v(d_hi) v(d_lo) phi1 phi1e phi2a phi2ae phi2b phi2be v(vdda) v(vddd) i_vdda i_vddd
quit
.endc
