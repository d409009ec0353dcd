enkstage fine summing-node residual after a full-scale step
.include "$ROOT/spice/mdac_fine.spice"

* The first conversion takes +0.78 V (D = +1) and leaves its residue on the fine
* capacitors. The input then steps to -0.78 V, and the summing nodes must return to
* vcmi_f within the second phi1. The residual is read just before phi1e falls.
.param vstep = 0.78
.csparam tkick = 51.6n
.csparam tread = 62.4n

* supplies, references and bias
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
ibias vdda ibias 10u
xbias ibias ib_c ib_f vcmi_c vcmi_f vdda vss bias
rload_c vdda ib_c 100k

* phases through kit buffers, two conversions at 20 MS/s
* The summing-node reset is closed from the start, so that the operating point puts the
* summing nodes at vcmi_f. Every other floating plate starts where phi1 will drive it.
vphi1_source phi1_source 0 pwl(0n 0 1n 0 1.1n {vdd} 13n {vdd} 13.1n 0 51n 0 51.1n {vdd} 63n {vdd} 63.1n 0)
xphi1 phi1_source vss vss vddd vddd phi1 sky130_fd_sc_hd__buf_4
vphi1e_source phi1e_source 0 pwl(0n {vdd} 12.5n {vdd} 12.6n 0 51n 0 51.1n {vdd} 62.5n {vdd} 62.6n 0)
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

* input stepped in phi2a, coarse residue as the coarse MDAC would leave it
vinp_source vinp_source 0 pwl(0n {0.9 + vstep / 2} 20n {0.9 + vstep / 2} 21n {0.9 - vstep / 2})
rinp vinp_source vinp 50
vinn_source vinn_source 0 pwl(0n {0.9 - vstep / 2} 20n {0.9 - vstep / 2} 21n {0.9 + vstep / 2})
rinn vinn_source vinn 50
vcp_source vcp_source 0 pwl(0n 0.9 14n 0.9 17n {0.9 + vstep - 0.4} 33n {0.9 + vstep - 0.4} 34n 0.9)
rvcp vcp_source vcp 300
vcn_source vcn_source 0 pwl(0n 0.9 14n 0.9 17n {0.9 - vstep + 0.4} 33n {0.9 - vstep + 0.4} 34n 0.9)
rvcn vcn_source vcn 300

* device under test and the next stage's vf pair
xdut vinp vinn vcp vcn vfp vfn hp hn lp ln phi1 phi1e phi2a phi2ae phi2b en_f run_f vrefp vrefn
+ vcm vcmi_f ib_f vdda vddd vss mdac_fine
xnext_p vfp next_p phi2be vddd vss boot_switch
xnext_n vfn next_n phi2be vddd vss boot_switch
xcap_p next_p vcm sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xcap_n next_n vcm sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1

.ic v(xdut.c1a_p)={0.9 + vstep / 2} v(xdut.c1b_p)={0.9 + vstep / 2} v(xdut.c2_p)={0.9 + vstep / 2}
+ v(xdut.c1a_n)={0.9 - vstep / 2} v(xdut.c1b_n)={0.9 - vstep / 2} v(xdut.c2_n)={0.9 - vstep / 2}
+ v(xdut.csa_p)=1.3 v(xdut.csb_p)=0.5 v(xdut.csa_n)=1.3 v(xdut.csb_n)=0.5
+ v(xdut.xcore.cs_top_p)=1.05 v(xdut.xcore.cs_top_n)=1.05

.save v(vfp) v(vfn) v(vcmi_f) v(xdut.xcore.sum_p) v(xdut.xcore.sum_n)

.option method=gear
.tran 20p 63n

.control
set num_threads=1
run

* start every figure from a value that no measure can return
let kick = -9
let residual = -9
let sum_p_read = -9
let sum_n_read = -9
let vcmi_f_read = -9

* differential step on the summing nodes, then what is left of it
let sum_diff = v(xdut.xcore.sum_p) - v(xdut.xcore.sum_n)
meas tran kick find sum_diff at=$&tkick
meas tran residual find sum_diff at=$&tread
meas tran sum_p_read find v(xdut.xcore.sum_p) at=$&tread
meas tran sum_n_read find v(xdut.xcore.sum_n) at=$&tread
meas tran vcmi_f_read find v(vcmi_f) at=$&tread
if (kick < -5 | residual < -5 | sum_p_read < 0 | sum_n_read < 0 | vcmi_f_read < 0)
  echo "fine_reset: summing nodes not measured"
  quit 1
end
let kick_mv = kick * 1000
let sum_p_mv = (sum_p_read - vcmi_f_read) * 1000
let sum_n_mv = (sum_n_read - vcmi_f_read) * 1000
let residual_mv = abs(residual) * 1000
echo "vcmi_f_v = $&vcmi_f_read"
echo "sum_kick_mv = $&kick_mv"
echo "sum_p_offset_mv = $&sum_p_mv"
echo "sum_n_offset_mv = $&sum_n_mv"
echo "sum_residual_mv = $&residual_mv"
.endc
.end
