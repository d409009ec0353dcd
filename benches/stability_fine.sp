* Fine MDAC loop gain in phi2b

.option num_threads=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include build/netlist/fine_core.spice

* Supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vcm_source vcm_s 0 0.9
rcm vcm_s vcm 100
vrefp_source vrefp_s 0 1.3
rrefp vrefp_s vrefp 5
vrefn_source vrefn_s 0 0.5
rrefn vrefn_s vrefn 5
iib ib 0 10u

* The reset switch is held in deep weak inversion by a replica at 10 pA, so that it sets the
* summing nodes' DC level (vcmi_f, 0.575 * vdda) but opens the loop only below 1 kHz.
vsum_source vsum_s 0 {0.575 * vdd}
rsum vsum_s vsum 100
xreplica reset_b reset_b vsum vdda sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
ireplica reset_b 0 10p

* The opamp's own common-mode reference, so that it can carry the CM loop's test signal
vcm_amp vcm_amp 0 0.9 ac 0

* Static phi2b drives
von on 0 {vdd}
voff off 0 0

* Fine core in phi2b, D = 0
xcore vfp_amp vfn_amp c1a_p c1b_p c2_p csa_p csb_p c1a_n c1b_n c2_n csa_n csb_n reset_b on off
+ on off on off vcm_amp vsum ib vdda vss fine_core
xdac_c1a_p c1a_p off vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=50 as=14.5 ad=14.5 ps=100.58 pd=100.58
xdac_c1b_p c1b_p on vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 as=3.48 ad=3.48 ps=24.58 pd=24.58
xdac_c1a_n c1a_n on vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 as=3.48 ad=3.48 ps=24.58 pd=24.58
xdac_c1b_n c1b_n off vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=50 as=14.5 ad=14.5 ps=100.58 pd=100.58
xfixed_a_p csa_p off vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=50 as=14.5 ad=14.5 ps=100.58 pd=100.58
xfixed_b_p csb_p on vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 as=3.48 ad=3.48 ps=24.58 pd=24.58
xfixed_a_n csa_n off vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=50 as=14.5 ad=14.5 ps=100.58 pd=100.58
xfixed_b_n csb_n on vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 as=3.48 ad=3.48 ps=24.58 pd=24.58

* A boot switch keeps no boost at a DC operating point, so each closed one is its
* pass device with the gate held at the level it reaches in phi2b.
vboost boost 0 {0.9 + vdd}
.subckt closed_switch a b gate
xpass a gate b 0 sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 as=5.22 ad=3.48 ps=37.74 pd=25.16
.ends
xflip_p vfp c2_p boost closed_switch
xflip_n vfn c2_n boost closed_switch

* Next stage vf pair
xnext_p vfp next_p boost closed_switch
xnext_n vfn next_n boost closed_switch
xnext_p1 next_p vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
xnext_p2 next_p vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
xnext_p3 next_p vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
xnext_p4 next_p vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
xnext_n1 next_n vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
xnext_n2 next_n vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
xnext_n3 next_n vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1
xnext_n4 next_n vcm sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1

* Tian probes at the opamp outputs, driven differentially
vprobe_p vfp_amp vfp dc 0 ac 1
vprobe_n vfn_amp vfn dc 0 ac -1
iprobe_p 0 vfp dc 0 ac 0
iprobe_n 0 vfn dc 0 ac 0

.control
set num_threads=1
op
let sum_cm = (v(xcore.sum_p) + v(xcore.sum_n)) / 2
let vf_cm = (v(vfp) + v(vfn)) / 2
echo "sum_cm_v = $&sum_cm"
echo "vf_cm_v = $&vf_cm"

* Differential loop, voltage then current injection
ac dec 40 1k 10g
let loop_voltage = -v(vfp_amp) / v(vfp)
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 1
alter iprobe_n acmag = -1
ac dec 40 1k 10g
let loop_current = -i(vprobe_p) / (1 + i(vprobe_p))
let loop = (ac1.loop_voltage * loop_current - 1) / (ac1.loop_voltage + loop_current + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
* Read the flat loop gain at 100 kHz, because at 125 C the leakage on the summing nodes
* moves the replica's open-loop corner above 10 kHz.
meas ac loop_dc_db find loop_db at=100k
meas ac ugf_hz when loop_db=0 cross=1
meas ac phase_at_ugf find loop_phase when loop_db=0 cross=1
let pm = 180 + phase_at_ugf
let pm = pm - 360 * floor((pm + 180) / 360)
let ugf_mhz = ugf_hz / 1e6
let tau_ns = 1e9 / (2 * pi * ugf_hz)
echo "loop_dc_fine_db = $&loop_dc_db"
echo "ugf_fine_mhz = $&ugf_mhz"
echo "tau_fine_ns = $&tau_ns"
echo "pm_fine_deg = $&pm"

* Common-mode loop from the opamp's reference, T = H / (1 - H), because the reference
* enters the CMFB pair with the same gain as the sensed outputs
alter iprobe_p acmag = 0
alter iprobe_n acmag = 0
alter vcm_amp acmag = 1
ac dec 40 1k 10g
let cm_closed = (v(vfp) + v(vfn)) / 2 / v(vcm_amp)
let cm_loop = cm_closed / (1 - cm_closed)
let cm_db = db(cm_loop)
let cm_phase = 180 / pi * cph(cm_loop)
meas ac cm_dc_db find cm_db at=100k
meas ac cm_ugf_hz when cm_db=0 fall=1
meas ac cm_phase_at_ugf find cm_phase when cm_db=0 fall=1
let pm_cm = 180 + cm_phase_at_ugf
let pm_cm = pm_cm - 360 * floor((pm_cm + 180) / 360)
let cm_ugf_mhz = cm_ugf_hz / 1e6
echo "loop_dc_cmfb_fine_db = $&cm_dc_db"
echo "ugf_cmfb_fine_mhz = $&cm_ugf_mhz"
echo "pm_cmfb_fine_deg = $&pm_cm"
.endc

.end
