enkstage fine opamp stack headroom in phi2b
.include "$ROOT/spice/mdac_fine.spice"

* Drive vf to the specified swing, +-0.15 V per side: the input asks for a residue of
* -0.1 V (D = +1) and the coarse residue is 0.3 V off it, so vf settles near -0.3 V.
.param vind = 0.35
.param vcd = 0.3
.csparam tread = 49.7n

* supplies, references and bias
* The bias cell has a supply of its own, so that vdda carries only the fine MDAC's current.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 10
ccm vcm 0 200p
vrefp_source vrefp_source 0 1.3
rrefp vrefp_source vrefp 5
vrefn_source vrefn_source 0 0.5
rrefn vrefn_source vrefn 5
vdda_bias vdda_bias 0 {vdd}
ibias vdda_bias ibias 10u
xbias ibias ib_c ib_f vcmi_c vcmi_f vdda_bias vss bias
rload_c vdda_bias ib_c 100k

* phases through kit buffers, one conversion at 20 MS/s
* The summing-node reset is closed from the start, so that the operating point puts the
* summing nodes at vcmi_f. Every other floating plate starts where phi1 will drive it.
vphi1_source phi1_source 0 pwl(0n 0 1n 0 1.1n {vdd} 13n {vdd} 13.1n 0)
xphi1 phi1_source vss vss vddd vddd phi1 sky130_fd_sc_hd__buf_4
vphi1e_source phi1e_source 0 pwl(0n {vdd} 12.5n {vdd} 12.6n 0)
xphi1e phi1e_source vss vss vddd vddd phi1e sky130_fd_sc_hd__buf_4
vphi2a_source phi2a_source 0 pwl(0n 0 13.5n 0 13.6n {vdd} 31.75n {vdd} 31.85n 0)
xphi2a phi2a_source vss vss vddd vddd phi2a sky130_fd_sc_hd__buf_4
vphi2ae_source phi2ae_source 0 pwl(0n 0 13.5n 0 13.6n {vdd} 31.25n {vdd} 31.35n 0)
xphi2ae phi2ae_source vss vss vddd vddd phi2ae sky130_fd_sc_hd__buf_4
vphi2b_source phi2b_source 0 pwl(0n 0 32.25n 0 32.35n {vdd} 50.5n {vdd} 50.6n 0)
xphi2b phi2b_source vss vss vddd vddd phi2b sky130_fd_sc_hd__buf_4
vphi2be_source phi2be_source 0 pwl(0n 0 32.25n 0 32.35n {vdd} 50n {vdd} 50.1n 0)
xphi2be phi2be_source vss vss vddd vddd phi2be sky130_fd_sc_hd__buf_4

* en and run with the sequencer's own gap cells
ven_source en_source 0 pwl(0n 0 32.25n 0 32.35n {vdd} 50.5n {vdd} 50.6n 0)
xen_buffer en_source vss vss vddd vddd en_raw sky130_fd_sc_hd__buf_4
xgap_long en_raw vss vss vddd vddd en_mid sky130_fd_sc_hd__clkdlybuf4s50_1
xgap_short en_mid vss vss vddd vddd en_late sky130_fd_sc_hd__clkdlybuf4s15_1
xen en_raw en_late vss vss vddd vddd en_f sky130_fd_sc_hd__or2_2
xrun en_raw en_late vss vss vddd vddd run_f sky130_fd_sc_hd__and2_2

* decisions for D = +1, one nanosecond into phi2a
vhigh_source high_source 0 pwl(0n 0 14.5n 0 14.6n {vdd})
xhp high_source vss vss vddd vddd hp sky130_fd_sc_hd__buf_2
xlp high_source vss vss vddd vddd lp sky130_fd_sc_hd__buf_2
vlow_source low_source 0 0
xhn low_source vss vss vddd vddd hn sky130_fd_sc_hd__buf_2
xln low_source vss vss vddd vddd ln sky130_fd_sc_hd__buf_2

* input and coarse residue through their source impedances
vinp_source vinp_source 0 {0.9 + vind / 2}
rinp vinp_source vinp 50
vinn_source vinn_source 0 {0.9 - vind / 2}
rinn vinn_source vinn 50
vcp_source vcp_source 0 pwl(0n 0.9 14n 0.9 17n {0.9 + (2 * vind - 0.8 + vcd) / 2} 33n {0.9 + (2 * vind - 0.8 + vcd) / 2} 34n 0.9)
rvcp vcp_source vcp 300
vcn_source vcn_source 0 pwl(0n 0.9 14n 0.9 17n {0.9 - (2 * vind - 0.8 + vcd) / 2} 33n {0.9 - (2 * vind - 0.8 + vcd) / 2} 34n 0.9)
rvcn vcn_source vcn 300

* device under test and the next stage's vf pair
xdut vinp vinn vcp vcn vfp vfn hp hn lp ln phi1 phi1e phi2a phi2ae phi2b en_f run_f vrefp vrefn
+ vcm vcmi_f ib_f vdda vddd vss mdac_fine
xnext_p vfp next_p phi2be vddd vss boot_switch
xnext_n vfn next_n phi2be vddd vss boot_switch
xcap_p next_p vcm sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xcap_n next_n vcm sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1

.ic v(xdut.c1a_p)={0.9 + vind / 2} v(xdut.c1b_p)={0.9 + vind / 2} v(xdut.c2_p)={0.9 + vind / 2}
+ v(xdut.c1a_n)={0.9 - vind / 2} v(xdut.c1b_n)={0.9 - vind / 2} v(xdut.c2_n)={0.9 - vind / 2}
+ v(xdut.csa_p)=1.3 v(xdut.csb_p)=0.5 v(xdut.csa_n)=1.3 v(xdut.csb_n)=0.5
+ v(xdut.xcore.cs_top_p)=1.05 v(xdut.xcore.cs_top_n)=1.05

.save v(vfp) v(vfn) v(vcmi_f) v(xdut.xcore.sum_p) v(xdut.xcore.sum_n)
+ v(xdut.xcore.xota.tail) v(xdut.xcore.xota.xp) v(xdut.xcore.xota.xn) v(xdut.xcore.xota.vcasn) v(xdut.xcore.xota.vcasp)
+ @m.xdut.xcore.xota.xm0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xota.xm0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xota.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xota.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xota.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xota.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xota.xm7a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm7a.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xota.xm8a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm8a.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xota.xm7b.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm7b.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xota.xm8b.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm8b.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8[id] i(vdda)

.option method=gear
.tran 20p 50n

.control
set num_threads=1
run

* read the stack at the end of phi2b
let worst = 1
meas tran vds_xm0 find @m.xdut.xcore.xota.xm0.msky130_fd_pr__nfet_01v8[vds] at=$&tread
meas tran vdsat_xm0 find @m.xdut.xcore.xota.xm0.msky130_fd_pr__nfet_01v8[vdsat] at=$&tread
let margin_xm0 = (abs(vds_xm0) - abs(vdsat_xm0)) * 1000
echo "margin_xm0_mv = $&margin_xm0"
if margin_xm0 < worst * 1000
  let worst = margin_xm0 / 1000
end
meas tran vds_xm1 find @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8[vds] at=$&tread
meas tran vdsat_xm1 find @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat] at=$&tread
let margin_xm1 = (abs(vds_xm1) - abs(vdsat_xm1)) * 1000
echo "margin_xm1_mv = $&margin_xm1"
if margin_xm1 < worst * 1000
  let worst = margin_xm1 / 1000
end
meas tran vds_xm2 find @m.xdut.xcore.xota.xm2.msky130_fd_pr__nfet_01v8[vds] at=$&tread
meas tran vdsat_xm2 find @m.xdut.xcore.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat] at=$&tread
let margin_xm2 = (abs(vds_xm2) - abs(vdsat_xm2)) * 1000
echo "margin_xm2_mv = $&margin_xm2"
if margin_xm2 < worst * 1000
  let worst = margin_xm2 / 1000
end
meas tran vds_xm3 find @m.xdut.xcore.xota.xm3.msky130_fd_pr__nfet_01v8[vds] at=$&tread
meas tran vdsat_xm3 find @m.xdut.xcore.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat] at=$&tread
let margin_xm3 = (abs(vds_xm3) - abs(vdsat_xm3)) * 1000
echo "margin_xm3_mv = $&margin_xm3"
if margin_xm3 < worst * 1000
  let worst = margin_xm3 / 1000
end
meas tran vds_xm4 find @m.xdut.xcore.xota.xm4.msky130_fd_pr__nfet_01v8[vds] at=$&tread
meas tran vdsat_xm4 find @m.xdut.xcore.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat] at=$&tread
let margin_xm4 = (abs(vds_xm4) - abs(vdsat_xm4)) * 1000
echo "margin_xm4_mv = $&margin_xm4"
if margin_xm4 < worst * 1000
  let worst = margin_xm4 / 1000
end
meas tran vds_xm5 find @m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[vds] at=$&tread
meas tran vdsat_xm5 find @m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat] at=$&tread
let margin_xm5 = (abs(vds_xm5) - abs(vdsat_xm5)) * 1000
echo "margin_xm5_mv = $&margin_xm5"
if margin_xm5 < worst * 1000
  let worst = margin_xm5 / 1000
end
meas tran vds_xm6 find @m.xdut.xcore.xota.xm6.msky130_fd_pr__pfet_01v8[vds] at=$&tread
meas tran vdsat_xm6 find @m.xdut.xcore.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat] at=$&tread
let margin_xm6 = (abs(vds_xm6) - abs(vdsat_xm6)) * 1000
echo "margin_xm6_mv = $&margin_xm6"
if margin_xm6 < worst * 1000
  let worst = margin_xm6 / 1000
end
meas tran vds_xm7a find @m.xdut.xcore.xota.xm7a.msky130_fd_pr__pfet_01v8[vds] at=$&tread
meas tran vdsat_xm7a find @m.xdut.xcore.xota.xm7a.msky130_fd_pr__pfet_01v8[vdsat] at=$&tread
let margin_xm7a = (abs(vds_xm7a) - abs(vdsat_xm7a)) * 1000
echo "margin_xm7a_mv = $&margin_xm7a"
if margin_xm7a < worst * 1000
  let worst = margin_xm7a / 1000
end
meas tran vds_xm8a find @m.xdut.xcore.xota.xm8a.msky130_fd_pr__pfet_01v8[vds] at=$&tread
meas tran vdsat_xm8a find @m.xdut.xcore.xota.xm8a.msky130_fd_pr__pfet_01v8[vdsat] at=$&tread
let margin_xm8a = (abs(vds_xm8a) - abs(vdsat_xm8a)) * 1000
echo "margin_xm8a_mv = $&margin_xm8a"
if margin_xm8a < worst * 1000
  let worst = margin_xm8a / 1000
end
meas tran vds_xm7b find @m.xdut.xcore.xota.xm7b.msky130_fd_pr__pfet_01v8[vds] at=$&tread
meas tran vdsat_xm7b find @m.xdut.xcore.xota.xm7b.msky130_fd_pr__pfet_01v8[vdsat] at=$&tread
let margin_xm7b = (abs(vds_xm7b) - abs(vdsat_xm7b)) * 1000
echo "margin_xm7b_mv = $&margin_xm7b"
if margin_xm7b < worst * 1000
  let worst = margin_xm7b / 1000
end
meas tran vds_xm8b find @m.xdut.xcore.xota.xm8b.msky130_fd_pr__pfet_01v8[vds] at=$&tread
meas tran vdsat_xm8b find @m.xdut.xcore.xota.xm8b.msky130_fd_pr__pfet_01v8[vdsat] at=$&tread
let margin_xm8b = (abs(vds_xm8b) - abs(vdsat_xm8b)) * 1000
echo "margin_xm8b_mv = $&margin_xm8b"
if margin_xm8b < worst * 1000
  let worst = margin_xm8b / 1000
end
let vf = v(vfp) - v(vfn)
let vf_cm = (v(vfp) + v(vfn)) / 2
let sum_cm = (v(xdut.xcore.sum_p) + v(xdut.xcore.sum_n)) / 2
meas tran vf_read find vf at=$&tread
meas tran vf_cm_read find vf_cm at=$&tread
meas tran sum_cm_read find sum_cm at=$&tread
meas tran vcmi_f_read find v(vcmi_f) at=$&tread
meas tran tail_read find v(xdut.xcore.xota.tail) at=$&tread
meas tran vcasn_read find v(xdut.xcore.xota.vcasn) at=$&tread
meas tran gm_read find @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8[gm] at=$&tread
meas tran id_read find @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8[id] at=$&tread
echo "vf_v = $&vf_read"
echo "vf_cm_v = $&vf_cm_read"
echo "sum_cm_v = $&sum_cm_read"
echo "vcmi_f_v = $&vcmi_f_read"
echo "tail_v = $&tail_read"
echo "vcasn_v = $&vcasn_read"
meas tran supply_read find i(vdda) at=$&tread
let supply_ma = -supply_read * 1000
echo "supply_on_ma = $&supply_ma"
let gm_ms = gm_read * 1000
let id_ua = id_read * 1e6
echo "gm_per_side_ms = $&gm_ms"
echo "id_per_side_ua = $&id_ua"
let worst_mv = worst * 1000
echo "stack_margin_mv = $&worst_mv"
.endc
.end
