enkstage boot switch stress at the input
.include "$ROOT/build/stress/measures.sp"

.param tconv = 50n
.param tck = {tconv / 4}
.param tedge = 100p
.param high = {0.9 + 0.5}
.param low = {0.9 - 0.5}

* supplies and references
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}
vrefp_source vrefp 0 1.3
vrefn_source vrefn 0 0.5
vreset_source reset_level 0 {0.575 * vdd}

* +-1.0 V differential on the p side, alternating each conversion, through the source impedance
vinput input_source 0 pwl(0 {high} {1.5 * tck} {high} {1.5 * tck + 1n} {low}
+ {tconv + 1.5 * tck} {low} {tconv + 1.5 * tck + 1n} {high}
+ {2 * tconv + 1.5 * tck} {high} {2 * tconv + 1.5 * tck + 1n} {low}
+ {3 * tconv + 1.5 * tck} {low} {3 * tconv + 1.5 * tck + 1n} {high})
rsource input_source vin 50

* phases through kit buffers: phi1 samples, then the DAC takes the plate to the far reference
vphi1 phi1_source 0 pulse(0 {vdd} 2n {tedge} {tedge} {tck - tedge} {tconv})
xphi1 phi1_source 0 0 vbench vbench phi1 sky130_fd_sc_hd__buf_4
vdac_low dac_low_source 0 pulse(0 {vdd} {2n + tck + 0.5n} {tedge} {tedge} {3 * tck - 1.5n} {2 * tconv})
xdac_low dac_low_source 0 0 vbench vbench dac_low sky130_fd_sc_hd__buf_2
vdac_high dac_high_source 0 pulse({vdd} 0 {2n + tconv + tck + 0.5n} {tedge} {tedge} {3 * tck - 1.5n} {2 * tconv})
xdac_high dac_high_source 0 0 vbench vbench dac_high_b sky130_fd_sc_hd__buf_2

* switch under test into one 125 fF unit, summing node on its reset level
* make stress writes the instance for the cell under test
.include "$ROOT/build/stress/dut.sp"
xunit summing plate sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1
rsumming reset_level summing 1k
xdac_n plate dac_low vrefn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
xdac_p plate dac_high_b vrefp vddd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1
+ as=1.16 ad=1.16 ps=8.58 pd=8.58

.option method=gear
.tran 10p {4 * tconv + 2n} 0 100p

.control
set num_threads=1
run
quit
.endc
.end
