enkstage fine MDAC noise in phi2b, an estimate

.subckt closed_switch a b gate
xpass a gate b 0 sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 as=5.22 ad=3.48 ps=37.74 pd=25.16
.ends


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

* Static phi2b drives
von on 0 {vdd}
voff off 0 0

* Fine core in phi2b, D = 0
xcore vfp_amp vfn_amp c1a_p c1b_p c2_p csa_p csb_p c1a_n c1b_n c2_n csa_n csb_n reset_b on off
+ on off on off vcm vsum ib vdda vss fine_core
xdac_c1a_p c1a_p off input_c1a_p vdda sky130_fd_pr__pfet_01v8 l=0.15 w=50 as=14.5 ad=14.5 ps=100.58 pd=100.58
xdac_c1b_p c1b_p on input_c1b_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 as=3.48 ad=3.48 ps=24.58 pd=24.58
xdac_c1a_n c1a_n on input_c1a_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 as=3.48 ad=3.48 ps=24.58 pd=24.58
xdac_c1b_n c1b_n off input_c1b_n vdda sky130_fd_pr__pfet_01v8 l=0.15 w=50 as=14.5 ad=14.5 ps=100.58 pd=100.58
xfixed_a_p csa_p off vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=50 as=14.5 ad=14.5 ps=100.58 pd=100.58
xfixed_b_p csb_p on vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 as=3.48 ad=3.48 ps=24.58 pd=24.58
xfixed_a_n csa_n off vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=50 as=14.5 ad=14.5 ps=100.58 pd=100.58
xfixed_b_n csb_n on vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 as=3.48 ad=3.48 ps=24.58 pd=24.58

* A boot switch keeps no boost at an operating point, so each closed one is its pass
* device with the gate held at the boosted level that it reaches in phi2b.
vboost boost 0 {0.9 + vdd}
xflip_p input_c2_p c2_p boost closed_switch
xflip_n input_c2_n c2_n boost closed_switch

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

* Sampled input as a source in series with each sampling capacitor
* In phi1 every bottom plate of C1F and C2F follows the input, so its held charge
* acts as -vin in series with that plate in phi2b, and vf should be 2 vin.
vinput_c1a_p input_c1a_p vrefp dc 0 ac -0.5
vinput_c1b_p input_c1b_p vrefn dc 0 ac -0.5
vinput_c2_p input_c2_p vfp dc 0 ac -0.5
vinput_c1a_n input_c1a_n vrefn dc 0 ac 0.5
vinput_c1b_n input_c1b_n vrefp dc 0 ac 0.5
vinput_c2_n input_c2_n vfn dc 0 ac 0.5

* ngspice refuses .noise under KLU, which the run options select
.option sparse

* Output noise source for .noise
vout_p vfp_amp vfp 0
vout_n vfn_amp vfn 0
vnoise_in noise_in 0 dc 0 ac 1
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

* ngspice has no periodic noise analysis, so this figure is an estimate: the phi2b output noise
* from .noise, referred to the input through the stage gain of 2, plus the sampled kT/C of
* C1F + C2F (2 pF per side) taken in quadrature.
.control
set num_threads=1
op
let kelvin = 273.15 + v(temperature)

* check the closed-loop gain from the sampled input
ac dec 10 10k 10meg
let gain_magnitude = mag(v(vfp) - v(vfn))
meas ac noise_gain_from_input find gain_magnitude at=100k

* output noise, referred to the input by the gain of 2
noise v(vfp,vfn) vnoise_in dec 20 1k 10g
setplot noise2
let opamp_input_mv = onoise_total / 2 * 1000
let boltzmann = 1.380649e-23
let ktc_input_mv = sqrt(2 * boltzmann * op1.kelvin / 2e-12) * 1000
let total_mv = sqrt(opamp_input_mv ^ 2 + ktc_input_mv ^ 2)
echo "noise_estimate_phi2b_mv = $&opamp_input_mv"
echo "noise_estimate_ktc_mv = $&ktc_input_mv"
echo "noise_mv = $&total_mv"
.endc

.end
