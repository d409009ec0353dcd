enkstage coarse MDAC loop stability in phi2a
.option num_threads=1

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
xfbp vcp bfp boost closed_switch
xfbn vcn bfn boost closed_switch

* open switches that still load the nodes
xsap vin bap off vddd 0 boot_switch
xsbp vin bbp off vddd 0 boot_switch
xsfp vin bfp off vddd 0 boot_switch
xsan vin ban off vddd 0 boot_switch
xsbn vin bbn off vddd 0 boot_switch
xsfn vin bfn off vddd 0 boot_switch
xrsp vcmi_c sump off vddd 0 boot_switch
xrsn vcmi_c sumn off vddd 0 boot_switch
xkop vcm vcp off vddd 0 boot_switch
xkon vcm vcn off vddd 0 boot_switch

* A boot switch keeps no boost at a DC operating point, so each closed one is its
* pass device with the gate held at the boosted level it reaches in phi2a.
vboost boost 0 {0.9 + vdd}
.subckt closed_switch a b gate
xpass a gate b 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 as=1.74 ad=1.74 ps=14.3 pd=14.3
.ends

* next-stage load on each side while it samples
xloadp vcp far boost coarse_load
xloadn vcn far boost coarse_load

.subckt coarse_load out far sample
xscs out cs sample closed_switch
xcs1 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs2 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs3 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs4 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs5 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs6 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs7 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xcs8 cs far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xsnx out nx sample closed_switch
xnx1 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xnx2 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xnx3 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xnx4 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xny1 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xny2 nx far sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
xsk1 out k1 sample closed_switch
xk1 k1 far sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1
xsk2 out k2 sample closed_switch
xk2 k2 far sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1
.ends

* AC current into the reference of the x common-mode loop
ixref 0 xota.vxref dc 0 ac 0

.control
set num_threads=1
op
let vcm_out = (v(vcp) + v(vcn)) / 2
let vsum = (v(sump) + v(sumn)) / 2
echo "op_output_cm_v = $&vcm_out"
echo "op_summing_cm_v = $&vsum"

* differential loop, voltage then current injection; margins are wrapped into
* -180 to 180 degrees because the unwrapped phase can start a turn away
alter vzp acmag = 0.5
alter vzn acmag = -0.5
ac dec 40 1k 10G
let tv = -(v(outp) - v(outn)) / (v(mp) - v(mn))
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 0.5
alter izn acmag = -0.5
ac dec 40 1k 10G
let ti = (i(vzp) - i(vzn)) / (i(vsp) - i(vsn))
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
echo "ugf_coarse_mhz = $&ugf_coarse_hz"
echo "tau_coarse_ns = $&tau"
echo "loop_gain_coarse_db = $&loop_gain_coarse_db"
alter izp acmag = 0
alter izn acmag = 0

* output common-mode loop from its reference, T = H / (1 - H)
alter vcm acmag = 1
ac dec 40 1k 10G
let h = (v(vcp) + v(vcn)) / 2 / v(vcm)
let tcm = h / (1 - h)
let tcmdb = db(tcm)
let tcmph = 180 / pi * cph(tcm)
meas ac ugf_cm_out when tcmdb=0 fall=1
meas ac ph_cm_out find tcmph when tcmdb=0 fall=1
meas ac gain_cm_out_db find tcmdb at=10e3
let pm_cm_out = 180 + ph_cm_out
let pm_cm_out = pm_cm_out - 360 * floor((pm_cm_out + 180) / 360)
echo "pm_cmfb_out_deg = $&pm_cm_out"
echo "ugf_cmfb_out_mhz = $&ugf_cm_out"
echo "loop_gain_cmfb_out_db = $&gain_cm_out_db"
let worst = pm_cm_out
alter vcm acmag = 0

* x common-mode loop from its reference
alter ixref acmag = 1u
ac dec 40 1k 10G
let hx = (v(xota.xp) + v(xota.xn)) / 2 / v(xota.vxref)
let tx = hx / (1 - hx)
let txdb = db(tx)
let txph = 180 / pi * cph(tx)
meas ac ugf_cm_x when txdb=0 fall=1
meas ac ph_cm_x find txph when txdb=0 fall=1
meas ac gain_cm_x_db find txdb at=10e3
let pm_cm_x = 180 + ph_cm_x
let pm_cm_x = pm_cm_x - 360 * floor((pm_cm_x + 180) / 360)
echo "pm_cmfb_x_deg = $&pm_cm_x"
echo "ugf_cmfb_x_mhz = $&ugf_cm_x"
echo "loop_gain_cmfb_x_db = $&gain_cm_x_db"
let pm_cmfb = ac3.worst
if pm_cm_x < pm_cmfb
  let pm_cmfb = pm_cm_x
end
echo "pm_cmfb_coarse_deg = $&pm_cmfb"
quit 0
.endc
.end
