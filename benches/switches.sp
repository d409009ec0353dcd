switch on-resistance at ss_cold

.param vdd=1.71
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/boot_switch.spice
.temp -40
.option num_threads=1

* supplies
vdd vdd 0 {vdd}

* signal level and 10 mV below it
* Every switch sits between level and its own ammeter to level_out, so Ron is 10 mV over its current.
vlevel level 0 0.9
vdrop level level_out 0.01

* boot_switch, switched on through a kit buffer
von on_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 20n 40n)
xon on_source 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
xboot level boot_out on vdd 0 boot_switch
vboot boot_out level_out 0

*** static switches, gates at their on level, sizes as placed
* coarse DAC, PMOS to vrefp and NMOS to vrefn
xdac_coarse_p level 0 dac_coarse_p_out vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
vdac_coarse_p dac_coarse_p_out level_out 0
xdac_coarse_n level vdd dac_coarse_n_out 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
vdac_coarse_n dac_coarse_n_out level_out 0

* fine DAC
xdac_fine_p level 0 dac_fine_p_out vdd sky130_fd_pr__pfet_01v8 l=0.15 w=50 nf=1
+ as=14.5 ad=14.5 ps=100.58 pd=100.58
vdac_fine_p dac_fine_p_out level_out 0
xdac_fine_n level vdd dac_fine_n_out 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=1
+ as=3.48 ad=3.48 ps=24.58 pd=24.58
vdac_fine_n dac_fine_n_out level_out 0

* CS bottom plate to vrefn
xcs_bottom level vdd cs_bottom_out 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=1
+ as=5.8 ad=5.8 ps=40.58 pd=40.58
vcs_bottom cs_bottom_out level_out 0

* fine summing-node reset and CS connect, lvt in an n-well at vcmi_f
xfine_reset level 0 fine_reset_out level sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=4
+ as=8.7 ad=5.8 ps=61.74 pd=41.16
vfine_reset fine_reset_out level_out 0

* CS top-plate reset, bulk at vdda like the next stage's top-plate switch
xcs_reset level 0 cs_reset_out vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=60 nf=6
+ as=11.6 ad=8.7 ps=82.32 pd=61.74
vcs_reset cs_reset_out level_out 0
xcs_connect level 0 cs_connect_out level sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=4
+ as=8.7 ad=5.8 ps=61.74 pd=41.16
vcs_connect cs_connect_out level_out 0

* comparator reference gate
xcmp_tg_n level vdd cmp_tg_out 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
xcmp_tg_p level 0 cmp_tg_out vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
vcmp_tg cmp_tg_out level_out 0

* coarse opamp bias clamps
xcoarse_clamp_n level vdd coarse_clamp_out 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xcoarse_clamp_p level 0 coarse_clamp_out vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
vcoarse_clamp coarse_clamp_out level_out 0

* fine opamp clamps, CMFB gate to vload and outputs to vcm
xfine_cm_clamp level vdd fine_cm_clamp_out 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
vfine_cm_clamp fine_cm_clamp_out level_out 0
xfine_out_clamp_n level vdd fine_out_clamp_out 0 sky130_fd_pr__nfet_01v8_lvt l=0.35 w=40 nf=1
+ as=11.6 ad=11.6 ps=80.58 pd=80.58
xfine_out_clamp_p level 0 fine_out_clamp_out vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=1
+ as=11.6 ad=11.6 ps=80.58 pd=80.58
vfine_out_clamp fine_out_clamp_out level_out 0
*** end of static switches

.control
set num_threads=1

* sweep the boot switch, one short transient per level
* Results are kept in vectors made before the first analysis, so they survive destroy.
let table_levels = vector(18) / 10
let table_levels[17] = 1.71
let ron_boot = vector(18)
let ron_boot_max = 0
let bad_measures = 0
let index = 0
while index < 18
  let signal = table_levels[index]
  alter vlevel dc = $&signal
  tran 10p 12n
  let boot_current = 0
  meas tran boot_current find i(vboot) at=11n
  if boot_current = 0
    let bad_measures = bad_measures + 1
  end
  let ron_boot[index] = 0.01 / abs(boot_current)
  if signal ge 0.299 and signal le 1.501 and ron_boot[index] > ron_boot_max
    let ron_boot_max = ron_boot[index]
  end
  destroy all
  let index = index + 1
end

* sweep the static switches in 10 mV steps
save all @m.xfine_reset.msky130_fd_pr__pfet_01v8_lvt[vth]
dc vlevel 0 1.71 0.01
let points = length(v(level))
if points < 172
  let bad_measures = bad_measures + 1
end
let level_dc = v(level)
let r_dac_coarse_p = 0.01 / abs(i(vdac_coarse_p))
let r_dac_coarse_n = 0.01 / abs(i(vdac_coarse_n))
let r_dac_fine_p = 0.01 / abs(i(vdac_fine_p))
let r_dac_fine_n = 0.01 / abs(i(vdac_fine_n))
let r_cs_bottom = 0.01 / abs(i(vcs_bottom))
let r_fine_reset = 0.01 / abs(i(vfine_reset))
let r_cs_reset = 0.01 / abs(i(vcs_reset))
let r_cs_connect = 0.01 / abs(i(vcs_connect))
let r_cmp_tg = 0.01 / abs(i(vcmp_tg))
let r_coarse_clamp = 0.01 / abs(i(vcoarse_clamp))
let r_fine_cm_clamp = 0.01 / abs(i(vfine_cm_clamp))
let r_fine_out_clamp = 0.01 / abs(i(vfine_out_clamp))

* worst case over each type's own range, 1 mV guard on the window edges
* References sit at 0.5 and 1.3 V +-0.1 V. The bias cell puts vcmi_f at 0.94 V (ff_hot) to
* 1.09 V (ss_cold), and the fine summing nodes sit 15 to 40 mV below it in phi2b. The coarse
* bias clamps hold vxref and ib near 0.54 V and vbn near 0.87 V at ss_cold, and the fine
* CMFB clamp holds vload at 0.47 to 0.73 V.
let at_vrefn = (level_dc ge 0.399) * (level_dc le 0.601)
let at_vrefp = (level_dc ge 1.199) * (level_dc le 1.401)
let at_vcmi_f = (level_dc ge 0.929) * (level_dc le 1.101)
let at_sum_f = (level_dc ge 0.889) * (level_dc le 1.101)
let at_coarse_bias = (level_dc ge 0.499) * (level_dc le 0.901)
let at_vload = (level_dc ge 0.449) * (level_dc le 0.751)
let at_vcm = (level_dc ge 0.849) * (level_dc le 0.951)
let ron_dac_coarse_p_max = vecmax(r_dac_coarse_p * at_vrefp)
let ron_dac_coarse_n_max = vecmax(r_dac_coarse_n * at_vrefn)
let ron_dac_fine_p_max = vecmax(r_dac_fine_p * at_vrefp)
let ron_dac_fine_n_max = vecmax(r_dac_fine_n * at_vrefn)
let ron_cs_bottom_max = vecmax(r_cs_bottom * at_vrefn)
let ron_fine_reset_max = vecmax(r_fine_reset * at_vcmi_f)
let ron_cs_reset_max = vecmax(r_cs_reset * at_vcmi_f)
let ron_cs_connect_max = vecmax(r_cs_connect * at_sum_f)
let ron_cmp_tg_max = vecmax(r_cmp_tg * (at_vrefn + at_vrefp))
let ron_coarse_clamp_max = vecmax(r_coarse_clamp * at_coarse_bias)
let ron_fine_cm_clamp_max = vecmax(r_fine_cm_clamp * at_vload)
let ron_fine_out_clamp_max = vecmax(r_fine_out_clamp * at_vcm)

* overdrive of the fine reset switch at the level that the bias cell gives at ss_cold
let at_vcmi_f_ss_cold = (level_dc ge 1.079) * (level_dc le 1.101)
let overdrive_fine_reset = level_dc - abs(@m.xfine_reset.msky130_fd_pr__pfet_01v8_lvt[vth])
let overdrive_fine_reset_min = -vecmax(-overdrive_fine_reset * at_vcmi_f_ss_cold - 9 * (1 - at_vcmi_f_ss_cold))

* print the sweep table every 100 mV
echo
echo # level_mv boot dac_coarse_p dac_coarse_n dac_fine_p dac_fine_n cs_bottom fine_reset cs_reset cs_connect cmp_tg coarse_clamp fine_cm_clamp fine_out_clamp
let index = 0
while index < 18
  let point = 10 * index
  if index = 17
    let point = 171
  end
  let millivolts = 1000 * table_levels[index]
  let c1 = ron_boot[index]
  let c2 = r_dac_coarse_p[point]
  let c3 = r_dac_coarse_n[point]
  let c4 = r_dac_fine_p[point]
  let c5 = r_dac_fine_n[point]
  let c6 = r_cs_bottom[point]
  let c7 = r_fine_reset[point]
  let c8 = r_cs_reset[point]
  let c9 = r_cs_connect[point]
  let c10 = r_cmp_tg[point]
  let c11 = r_coarse_clamp[point]
  let c12 = r_fine_cm_clamp[point]
  let c13 = r_fine_out_clamp[point]
  echo # $&millivolts $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8 $&c9 $&c10 $&c11 $&c12 $&c13
  let index = index + 1
end
echo

* report
echo ron_boot_max = $&ron_boot_max
echo ron_dac_coarse_p_max = $&ron_dac_coarse_p_max
echo ron_dac_coarse_n_max = $&ron_dac_coarse_n_max
echo ron_dac_fine_p_max = $&ron_dac_fine_p_max
echo ron_dac_fine_n_max = $&ron_dac_fine_n_max
echo ron_cs_bottom_max = $&ron_cs_bottom_max
echo ron_fine_reset_max = $&ron_fine_reset_max
echo ron_cs_reset_max = $&ron_cs_reset_max
echo ron_cs_connect_max = $&ron_cs_connect_max
echo ron_cmp_tg_max = $&ron_cmp_tg_max
echo ron_coarse_clamp_max = $&ron_coarse_clamp_max
echo ron_fine_cm_clamp_max = $&ron_fine_cm_clamp_max
echo ron_fine_out_clamp_max = $&ron_fine_out_clamp_max
echo overdrive_fine_reset_min = $&overdrive_fine_reset_min
echo ron_bad_measures = $&bad_measures
quit
.endc

.end
