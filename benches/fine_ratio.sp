fine_core capacitor ratios by charge sharing
* The opamp stays off. The summing nodes are reset, released and joined to the CS top
* plates, then each bottom-plate pair steps by +-dv and back in turn. Each step moves the
* differential summing node by its capacitor over the same total, wiring included, so
* the ratios of the moves are the drawn ratios as the differential signal sees them.
* Every step starts from the same voltages, because the opamp's input capacitance and
* the switch junctions change the total with the summing node's level.

.param dv = 0.1
.param tedge = 100p

* supplies, opamp off with its clamps closed
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
vcm_source vcm 0 0.9
vreset_level vcmi_f 0 {0.575 * vdd}
vib ib_source 0 0
rib ib_source ib 100k
ven en 0 0
venb enb 0 {vdd}
vrun run 0 0
vrunb runb 0 {vdd}

* reset released at 5 ns, CS joined to the summing node at 6 ns, through kit buffers
vreset reset_source 0 pwl(0 0 5n 0 {5n + tedge} {vdd})
xreset reset_source 0 0 vbench vbench reset_b sky130_fd_sc_hd__buf_2
vcs_reset cs_reset_source 0 pwl(0 0 5n 0 {5n + tedge} {vdd})
xcs_reset cs_reset_source 0 0 vbench vbench cs_reset_b sky130_fd_sc_hd__buf_2
vcs_connect cs_connect_source 0 pwl(0 {vdd} 6n {vdd} {6n + tedge} 0)
xcs_connect cs_connect_source 0 0 vbench vbench cs_connect_b sky130_fd_sc_hd__buf_2

* bottom plates on vcm through the source impedance, stepping one pair at a time
.param t_c1a = 10n
.param t_c1b = 20n
.param t_c2 = 30n
.param t_csa = 40n
.param t_csb = 50n
vc1a_p c1a_p_source 0 pwl(0 0.9 {t_c1a} 0.9 {t_c1a + 1n} {0.9 + dv} {t_c1a + 5n} {0.9 + dv} {t_c1a + 6n} 0.9)
vc1b_p c1b_p_source 0 pwl(0 0.9 {t_c1b} 0.9 {t_c1b + 1n} {0.9 + dv} {t_c1b + 5n} {0.9 + dv} {t_c1b + 6n} 0.9)
vc2_p c2_p_source 0 pwl(0 0.9 {t_c2} 0.9 {t_c2 + 1n} {0.9 + dv} {t_c2 + 5n} {0.9 + dv} {t_c2 + 6n} 0.9)
vcsa_p csa_p_source 0 pwl(0 0.9 {t_csa} 0.9 {t_csa + 1n} {0.9 + dv} {t_csa + 5n} {0.9 + dv} {t_csa + 6n} 0.9)
vcsb_p csb_p_source 0 pwl(0 0.9 {t_csb} 0.9 {t_csb + 1n} {0.9 + dv} {t_csb + 5n} {0.9 + dv} {t_csb + 6n} 0.9)
vc1a_n c1a_n_source 0 pwl(0 0.9 {t_c1a} 0.9 {t_c1a + 1n} {0.9 - dv} {t_c1a + 5n} {0.9 - dv} {t_c1a + 6n} 0.9)
vc1b_n c1b_n_source 0 pwl(0 0.9 {t_c1b} 0.9 {t_c1b + 1n} {0.9 - dv} {t_c1b + 5n} {0.9 - dv} {t_c1b + 6n} 0.9)
vc2_n c2_n_source 0 pwl(0 0.9 {t_c2} 0.9 {t_c2 + 1n} {0.9 - dv} {t_c2 + 5n} {0.9 - dv} {t_c2 + 6n} 0.9)
vcsa_n csa_n_source 0 pwl(0 0.9 {t_csa} 0.9 {t_csa + 1n} {0.9 - dv} {t_csa + 5n} {0.9 - dv} {t_csa + 6n} 0.9)
vcsb_n csb_n_source 0 pwl(0 0.9 {t_csb} 0.9 {t_csb + 1n} {0.9 - dv} {t_csb + 5n} {0.9 - dv} {t_csb + 6n} 0.9)
rc1a_p c1a_p_source c1a_p 50
rc1b_p c1b_p_source c1b_p 50
rc2_p c2_p_source c2_p 50
rcsa_p csa_p_source csa_p 50
rcsb_p csb_p_source csb_p 50
rc1a_n c1a_n_source c1a_n 50
rc1b_n c1b_n_source c1b_n 50
rc2_n c2_n_source c2_n 50
rcsa_n csa_n_source csa_n 50
rcsb_n csb_n_source csb_n 50

* outputs loaded by the next stage's pair
xload_p vfp 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xload_n vfn 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1

xdut vfp vfn c1a_p c1b_p c2_p csa_p csb_p c1a_n c1b_n c2_n csa_n csb_n reset_b cs_reset_b cs_connect_b
+ en enb run runb vcm vcmi_f ib vdda 0 fine_core

.option method=gear
.tran 10p 60n 0 100p
.save v(xdut.sum_p) v(xdut.sum_n)

.control
set num_threads=1
run
let sum_diff = v(xdut.sum_p) - v(xdut.sum_n)
meas tran before_c1a find sum_diff at=9.5n
meas tran after_c1a find sum_diff at=14.5n
meas tran before_c1b find sum_diff at=19.5n
meas tran after_c1b find sum_diff at=24.5n
meas tran before_c2 find sum_diff at=29.5n
meas tran after_c2 find sum_diff at=34.5n
meas tran before_csa find sum_diff at=39.5n
meas tran after_csa find sum_diff at=44.5n
meas tran before_csb find sum_diff at=49.5n
meas tran after_csb find sum_diff at=54.5n

* Ratios, and the stage gain error that they give: (r1 - 1) / 2 - (rs - 1)
let step_c1a = after_c1a - before_c1a
let step_c1b = after_c1b - before_c1b
let step_c2 = after_c2 - before_c2
let step_csa = after_csa - before_csa
let step_csb = after_csb - before_csb
let ratio_c1 = (step_c1a + step_c1b) / step_c2
let ratio_cs = (step_csa + step_csb) / step_c2
let ratio_gain_err_pct = 100 * ((ratio_c1 - 1) / 2 - (ratio_cs - 1))
let step_c2_mv = 1e3 * step_c2
echo "step_c2_mv = $&step_c2_mv"
echo "ratio_c1 = $&ratio_c1"
echo "ratio_cs = $&ratio_cs"
echo "ratio_gain_err_pct = $&ratio_gain_err_pct"
quit
.endc
.end
