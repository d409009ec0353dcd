* two-device cell for the stress probes
.subckt pair in out on vdd vss
XMN in gate out vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP boost on gate boost sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 boost gate sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
