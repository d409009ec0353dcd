enkstage MDAC loop stability, coarse loop in phi2a and fine loop in phi2b

.subckt closed_switch_coarse a b gate
xpass a gate b 0 sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 as=5.22 ad=3.48 ps=37.74 pd=25.16
.ends

.subckt coarse_load_coarse out far sample
xscs out cs sample closed_switch_coarse
xcs1 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs2 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs3 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs4 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs5 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs6 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs7 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs8 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xsnx out nx sample closed_switch_coarse
xnx1 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xnx2 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xnx3 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xnx4 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xny1 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xny2 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xsk1 out k1 sample closed_switch_coarse
xk1 k1 far sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1
xsk2 out k2 sample closed_switch_coarse
xk2 k2 far sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1
.ends

.subckt closed_switch_fine a b gate
xpass a gate b 0 sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 as=5.22 ad=3.48 ps=37.74 pd=25.16
.ends

* coarse MDAC in phi2a
.subckt coarse_loop

* supplies, references and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vcm vcm_source 0 dc 0.9 ac 0
rcm vcm_source vcm 10
* summing-node reset level as the bias cell makes it, 0.575 vdda from its buffer
vcmi vcmi_source 0 {0.575 * vdd}
rcmi vcmi_source vcmi_c 3k
cvcmi vcmi_c 0 3.75p
vfar far 0 0.9
vin vin 0 0.9
ib_c ib_c 0 10u
von on 0 {vdd}
voff off 0 0

* opamp enabled with its clamps released
xota sumn sump outp outn vcm ib_c on off on off vdda 0 ota_coarse

* double injection at both outputs, differential or common mode
vzp mp outp dc 0 ac 0
vzn mn outn dc 0 ac 0
izp 0 mp dc 0 ac 0
izn 0 mn dc 0 ac 0
vsp mp vcp 0
vsn mn vcn 0

* summing nodes hold their reset level at DC only
lsp sump vcmi_c 1e9
lsn sumn vcmi_c 1e9

* C1C halves at the DAC levels for D = +1, C2C flipped to the outputs
xc1ap sump bap sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xc1bp sump bbp sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xc2ap sump bfp sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xc2bp sump bfp sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xc1an sumn ban sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xc1bn sumn bbn sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xc2an sumn bfn sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xc2bn sumn bfn sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
cpap bap 0 6.25f
cpbp bbp 0 6.25f
cpfp bfp 0 12.5f
cpan ban 0 6.25f
cpbn bbn 0 6.25f
cpfn bfn 0 12.5f
cwsp sump 0 5f
cwsn sumn 0 5f
cwop vcp 0 15f
cwon vcn 0 15f
xdap bap off vrefp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdbp bbp off vrefp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdan ban on vrefn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdbn bbn on vrefn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfbp vcp bfp boost closed_switch_coarse
xfbn vcn bfn boost closed_switch_coarse

* open switches that still load the nodes
xsp vin bap bbp bfp off vddd 0 boot_switch3
xsn vin ban bbn bfn off vddd 0 boot_switch3
xrs vcmi_c sump sumn off vddd 0 boot_switch2
xko vcm vcp vcn off vddd 0 boot_switch2

* A boot switch keeps no boost at a DC operating point, so each closed one is its
* pass device with the gate held at the boosted level it reaches in phi2a.
vboost boost 0 {0.9 + vdd}

* next-stage load on each side while it samples
xloadp vcp far boost coarse_load_coarse
xloadn vcn far boost coarse_load_coarse

* AC current into the reference of the x common-mode loop
ixref 0 xota.vxref dc 0 ac 0

.ends coarse_loop

* fine MDAC in phi2b
.subckt fine_loop

* Supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vcm_source vcm_s 0 0.9
rcm vcm_s vcm 100
vrefp_source vrefp_s 0 1.3
rrefp vrefp_s vrefp 5
vrefn_source vrefn_s 0 0.5
rrefn vrefn_s vrefn 5

* Summing-node reset level and the opamp's bias current from the bias cell
ibias vdda ibias 10u
xbias ibias ib_c ib vc_unused vsum vdda vss bias
rload_c vdda ib_c 100k

* The reset switch is held in deep weak inversion by a replica at 10 pA, so that it sets the
* summing nodes' DC level (vcmi_f) but opens the loop only below 1 kHz. Its bulk sits at
* vcmi_f, so at ff_hot it conducts more than 10 pA with its gate at its source: a servo sets
* the gate 0.5 V above the replica's drain to keep the replica saturated there.
xreplica replica_drain reset_b vsum vsum sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
ireplica replica_drain 0 10p
vservo_shift servo_shift 0 0.5
eservo reset_b servo_shift replica_drain 0 1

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
xflip_p vfp c2_p boost closed_switch_fine
xflip_n vfn c2_n boost closed_switch_fine

* Next stage vf pair
xnext_p vfp next_p boost closed_switch_fine
xnext_n vfn next_n boost closed_switch_fine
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

.ends fine_loop

xcoarse coarse_loop
xfine fine_loop

.control
set num_threads=1
op
let vcm_out = (v(xcoarse.vcp) + v(xcoarse.vcn)) / 2
let vsum = (v(xcoarse.sump) + v(xcoarse.sumn)) / 2
echo "op_output_cm_v = $&vcm_out"
echo "op_summing_cm_v = $&vsum"
let sum_cm = (v(xfine.xcore.sum_p) + v(xfine.xcore.sum_n)) / 2
let vf_cm = (v(xfine.vfp) + v(xfine.vfn)) / 2
echo "sum_cm_v = $&sum_cm"
echo "vf_cm_v = $&vf_cm"

* differential loop, voltage then current injection; margins are wrapped into
* -180 to 180 degrees because the unwrapped phase can start a turn away
alter @v.xcoarse.vzp[acmag]=0.5
alter @v.xcoarse.vzn[acmag]=-0.5
ac dec 40 1k 10G
let tv = -(v(xcoarse.outp) - v(xcoarse.outn)) / (v(xcoarse.mp) - v(xcoarse.mn))
alter @v.xcoarse.vzp[acmag]=0
alter @v.xcoarse.vzn[acmag]=0
alter @i.xcoarse.izp[acmag]=0.5
alter @i.xcoarse.izn[acmag]=-0.5
ac dec 40 1k 10G
let ti = (i(v.xcoarse.vzp) - i(v.xcoarse.vzn)) / (i(v.xcoarse.vsp) - i(v.xcoarse.vsn))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_coarse_hz when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
meas ac loop_gain_coarse_db find tdb at=10e3
let pm = 180 + ph_ugf
let pm = pm - 360 * floor((pm + 180) / 360)
let tau = 1e9 / (2 * pi * ugf_coarse_hz)
echo "pm_coarse_deg = $&pm"
let ugf_coarse_mhz = ugf_coarse_hz / 1e6
echo "ugf_coarse_mhz = $&ugf_coarse_mhz"
echo "tau_coarse_ns = $&tau"
echo "loop_gain_coarse_db = $&loop_gain_coarse_db"
alter @i.xcoarse.izp[acmag]=0
alter @i.xcoarse.izn[acmag]=0

* output common-mode loop from its reference, T = H / (1 - H)
alter @v.xcoarse.vcm[acmag]=1
ac dec 40 1k 10G
let h = (v(xcoarse.vcp) + v(xcoarse.vcn)) / 2 / v(xcoarse.vcm)
let tcm = h / (1 - h)
let tcmdb = db(tcm)
let tcmph = 180 / pi * cph(tcm)
meas ac ugf_cm_out when tcmdb=0 fall=1
meas ac ph_cm_out find tcmph when tcmdb=0 fall=1
meas ac gain_cm_out_db find tcmdb at=10e3
let pm_cm_out = 180 + ph_cm_out
let pm_cm_out = pm_cm_out - 360 * floor((pm_cm_out + 180) / 360)
echo "pm_cmfb_out_deg = $&pm_cm_out"
let ugf_cmfb_out_mhz = ugf_cm_out / 1e6
echo "ugf_cmfb_out_mhz = $&ugf_cmfb_out_mhz"
echo "loop_gain_cmfb_out_db = $&gain_cm_out_db"
let worst = pm_cm_out
alter @v.xcoarse.vcm[acmag]=0

* x common-mode loop from its reference
alter @i.xcoarse.ixref[acmag]=1u
ac dec 40 1k 10G
let hx = (v(xcoarse.xota.xp) + v(xcoarse.xota.xn)) / 2 / v(xcoarse.xota.vxref)
let tx = hx / (1 - hx)
let txdb = db(tx)
let txph = 180 / pi * cph(tx)
meas ac ugf_cm_x when txdb=0 fall=1
meas ac ph_cm_x find txph when txdb=0 fall=1
meas ac gain_cm_x_db find txdb at=10e3
let pm_cm_x = 180 + ph_cm_x
let pm_cm_x = pm_cm_x - 360 * floor((pm_cm_x + 180) / 360)
echo "pm_cmfb_x_deg = $&pm_cm_x"
let ugf_cmfb_x_mhz = ugf_cm_x / 1e6
echo "ugf_cmfb_x_mhz = $&ugf_cmfb_x_mhz"
echo "loop_gain_cmfb_x_db = $&gain_cm_x_db"
let pm_cmfb = ac3.worst
if pm_cm_x < pm_cmfb
  let pm_cmfb = pm_cm_x
end
echo "pm_cmfb_coarse_deg = $&pm_cmfb"

* Differential loop, voltage then current injection
ac dec 40 1k 10g
let loop_voltage = -v(xfine.vfp_amp) / v(xfine.vfp)
alter @v.xfine.vprobe_p[acmag]=0
alter @v.xfine.vprobe_n[acmag]=0
alter @i.xfine.iprobe_p[acmag]=1
alter @i.xfine.iprobe_n[acmag]=-1
ac dec 40 1k 10g
let loop_current = -i(v.xfine.vprobe_p) / (1 + i(v.xfine.vprobe_p))
let loop = (ac5.loop_voltage * loop_current - 1) / (ac5.loop_voltage + loop_current + 2)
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
alter @i.xfine.iprobe_p[acmag]=0
alter @i.xfine.iprobe_n[acmag]=0
alter @v.xfine.vcm_amp[acmag]=1
ac dec 40 1k 10g
let cm_closed = (v(xfine.vfp) + v(xfine.vfn)) / 2 / v(xfine.vcm_amp)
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
