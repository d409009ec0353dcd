v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine MDAC core} 0 -200 0 0 0.5 0.5 {}
C {opin.sym} -400 0 0 0 {name=p1 lab=vfp}
C {opin.sym} -400 40 0 0 {name=p2 lab=vfn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=c1a_p}
C {iopin.sym} -400 120 0 0 {name=p4 lab=c1b_p}
C {iopin.sym} -400 160 0 0 {name=p5 lab=c2_p}
C {iopin.sym} -400 200 0 0 {name=p6 lab=csa_p}
C {iopin.sym} -400 240 0 0 {name=p7 lab=csb_p}
C {iopin.sym} -400 280 0 0 {name=p8 lab=c1a_n}
C {iopin.sym} -400 320 0 0 {name=p9 lab=c1b_n}
C {iopin.sym} -400 360 0 0 {name=p10 lab=c2_n}
C {iopin.sym} -400 400 0 0 {name=p11 lab=csa_n}
C {iopin.sym} -400 440 0 0 {name=p12 lab=csb_n}
C {ipin.sym} -400 480 0 0 {name=p13 lab=reset_b}
C {ipin.sym} -400 520 0 0 {name=p14 lab=cs_reset_b}
C {ipin.sym} -400 560 0 0 {name=p15 lab=cs_connect_b}
C {ipin.sym} -400 600 0 0 {name=p16 lab=en}
C {ipin.sym} -400 640 0 0 {name=p17 lab=enb}
C {ipin.sym} -400 680 0 0 {name=p18 lab=run}
C {ipin.sym} -400 720 0 0 {name=p19 lab=runb}
C {ipin.sym} -400 760 0 0 {name=p20 lab=vcm}
C {ipin.sym} -400 800 0 0 {name=p21 lab=vcmi_f}
C {iopin.sym} -400 840 0 0 {name=p22 lab=ib}
C {iopin.sym} -400 880 0 0 {name=p23 lab=vdda}
C {iopin.sym} -400 920 0 0 {name=p24 lab=vss}
T {Opamp} 0 -80 0 0 0.4 0.4 {}
C {ota_fine.sym} 0 60 0 0 {name=xota}
C {lab_pin.sym} -100 -40 0 0 {name=l1 lab=sum_n}
C {lab_pin.sym} -100 -20 0 0 {name=l2 lab=sum_p}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=vfp}
C {lab_pin.sym} -100 20 0 0 {name=l4 lab=vfn}
C {lab_pin.sym} -100 40 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} -100 60 0 0 {name=l6 lab=ib}
C {lab_pin.sym} -100 80 0 0 {name=l165 lab=vcmi_f}
C {lab_pin.sym} 100 -40 0 0 {name=l7 lab=en}
C {lab_pin.sym} 100 -20 0 0 {name=l8 lab=enb}
C {lab_pin.sym} 100 0 0 0 {name=l9 lab=run}
C {lab_pin.sym} 100 20 0 0 {name=l10 lab=runb}
C {lab_pin.sym} 100 40 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 100 60 0 0 {name=l12 lab=vss}
T {sum_p drives inn, so vfp is inverting} 60 100 0 0 0.2 0.2 {}
T {Summing-node switches} 0 180 0 0 0.4 0.4 {}
T {The reset and connect switches share one n-well tied to vcmi_f, not vdda. Without body effect they keep 0.48 V of overdrive at ss_cold. The CS top-plate switches keep their bulk on vdda, as the next stage's top-plate switches do. Their source is vcmi_f, 0.1 V above the next stage's level at ss_cold, where CS samples vc about 0.2 ns after the next stage.} 0 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=SRP L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l13 lab=sum_p}
C {lab_pin.sym} -20 320 0 0 {name=l14 lab=reset_b}
C {lab_pin.sym} 20 290 0 0 {name=l15 lab=vcmi_f}
C {lab_pin.sym} 20 320 0 0 {name=l16 lab=vcmi_f}
T {lvt, 350 ohm at ss_cold} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 320 0 0 {name=SRN L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 350 0 0 {name=l17 lab=sum_n}
C {lab_pin.sym} 400 320 0 0 {name=l18 lab=reset_b}
C {lab_pin.sym} 440 290 0 0 {name=l19 lab=vcmi_f}
C {lab_pin.sym} 440 320 0 0 {name=l20 lab=vcmi_f}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 320 0 0 {name=SCRP L=0.35 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 350 0 0 {name=l21 lab=cs_top_p}
C {lab_pin.sym} 820 320 0 0 {name=l22 lab=cs_reset_b}
C {lab_pin.sym} 860 290 0 0 {name=l23 lab=vcmi_f}
C {lab_pin.sym} 860 320 0 0 {name=l24 lab=vdda}
T {370 ohm at ss_cold, sets the vc sampling lag} 900 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 320 0 0 {name=SCRN L=0.35 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 350 0 0 {name=l25 lab=cs_top_n}
C {lab_pin.sym} 1240 320 0 0 {name=l26 lab=cs_reset_b}
C {lab_pin.sym} 1280 290 0 0 {name=l27 lab=vcmi_f}
C {lab_pin.sym} 1280 320 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 320 0 0 {name=SCCP L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 350 0 0 {name=l29 lab=cs_top_p}
C {lab_pin.sym} 1660 320 0 0 {name=l30 lab=cs_connect_b}
C {lab_pin.sym} 1700 290 0 0 {name=l31 lab=sum_p}
C {lab_pin.sym} 1700 320 0 0 {name=l32 lab=vcmi_f}
T {in the loop, 410 ohm at ss_cold} 1740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 320 0 0 {name=SCCN L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 350 0 0 {name=l33 lab=cs_top_n}
C {lab_pin.sym} 2080 320 0 0 {name=l34 lab=cs_connect_b}
C {lab_pin.sym} 2120 290 0 0 {name=l35 lab=sum_n}
C {lab_pin.sym} 2120 320 0 0 {name=l36 lab=vcmi_f}
T {Capacitor array} 0 440 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 580 0 0 {name=C1AP1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 550 0 0 {name=l37 lab=sum_p}
C {lab_pin.sym} 0 610 0 0 {name=l38 lab=c1a_p}
T {125 fF unit, own instance for mismatch} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 580 0 0 {name=C1AP2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l39 lab=sum_p}
C {lab_pin.sym} 420 610 0 0 {name=l40 lab=c1a_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 580 0 0 {name=C1AP3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 550 0 0 {name=l41 lab=sum_p}
C {lab_pin.sym} 840 610 0 0 {name=l42 lab=c1a_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 580 0 0 {name=C1AP4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 550 0 0 {name=l43 lab=sum_p}
C {lab_pin.sym} 1260 610 0 0 {name=l44 lab=c1a_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 580 0 0 {name=C1BP1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 550 0 0 {name=l45 lab=sum_p}
C {lab_pin.sym} 1680 610 0 0 {name=l46 lab=c1b_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 580 0 0 {name=C1BP2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 550 0 0 {name=l47 lab=sum_p}
C {lab_pin.sym} 2100 610 0 0 {name=l48 lab=c1b_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 580 0 0 {name=C1BP3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 550 0 0 {name=l49 lab=sum_p}
C {lab_pin.sym} 2520 610 0 0 {name=l50 lab=c1b_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 580 0 0 {name=C1BP4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 550 0 0 {name=l51 lab=sum_p}
C {lab_pin.sym} 2940 610 0 0 {name=l52 lab=c1b_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 840 0 0 {name=C2P1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 810 0 0 {name=l53 lab=sum_p}
C {lab_pin.sym} 0 870 0 0 {name=l54 lab=c2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 840 0 0 {name=C2P2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 810 0 0 {name=l55 lab=sum_p}
C {lab_pin.sym} 420 870 0 0 {name=l56 lab=c2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 840 0 0 {name=C2P3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 810 0 0 {name=l57 lab=sum_p}
C {lab_pin.sym} 840 870 0 0 {name=l58 lab=c2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 840 0 0 {name=C2P4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 810 0 0 {name=l59 lab=sum_p}
C {lab_pin.sym} 1260 870 0 0 {name=l60 lab=c2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 840 0 0 {name=C2P5 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 810 0 0 {name=l61 lab=sum_p}
C {lab_pin.sym} 1680 870 0 0 {name=l62 lab=c2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 840 0 0 {name=C2P6 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 810 0 0 {name=l63 lab=sum_p}
C {lab_pin.sym} 2100 870 0 0 {name=l64 lab=c2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 840 0 0 {name=C2P7 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 810 0 0 {name=l65 lab=sum_p}
C {lab_pin.sym} 2520 870 0 0 {name=l66 lab=c2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 840 0 0 {name=C2P8 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 810 0 0 {name=l67 lab=sum_p}
C {lab_pin.sym} 2940 870 0 0 {name=l68 lab=c2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=CSAP1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l69 lab=cs_top_p}
C {lab_pin.sym} 0 1130 0 0 {name=l70 lab=csa_p}
T {rests on vrefp} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1100 0 0 {name=CSAP2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l71 lab=cs_top_p}
C {lab_pin.sym} 420 1130 0 0 {name=l72 lab=csa_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1100 0 0 {name=CSAP3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1070 0 0 {name=l73 lab=cs_top_p}
C {lab_pin.sym} 840 1130 0 0 {name=l74 lab=csa_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1100 0 0 {name=CSAP4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 0 {name=l75 lab=cs_top_p}
C {lab_pin.sym} 1260 1130 0 0 {name=l76 lab=csa_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1100 0 0 {name=CSBP1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1070 0 0 {name=l77 lab=cs_top_p}
C {lab_pin.sym} 1680 1130 0 0 {name=l78 lab=csb_p}
T {rests on vrefn} 1740 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1100 0 0 {name=CSBP2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1070 0 0 {name=l79 lab=cs_top_p}
C {lab_pin.sym} 2100 1130 0 0 {name=l80 lab=csb_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1100 0 0 {name=CSBP3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 1070 0 0 {name=l81 lab=cs_top_p}
C {lab_pin.sym} 2520 1130 0 0 {name=l82 lab=csb_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 1100 0 0 {name=CSBP4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 1070 0 0 {name=l83 lab=cs_top_p}
C {lab_pin.sym} 2940 1130 0 0 {name=l84 lab=csb_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1360 0 0 {name=C1AN1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1330 0 0 {name=l85 lab=sum_n}
C {lab_pin.sym} 0 1390 0 0 {name=l86 lab=c1a_n}
T {125 fF unit, own instance for mismatch} 60 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1360 0 0 {name=C1AN2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1330 0 0 {name=l87 lab=sum_n}
C {lab_pin.sym} 420 1390 0 0 {name=l88 lab=c1a_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1360 0 0 {name=C1AN3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1330 0 0 {name=l89 lab=sum_n}
C {lab_pin.sym} 840 1390 0 0 {name=l90 lab=c1a_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1360 0 0 {name=C1AN4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1330 0 0 {name=l91 lab=sum_n}
C {lab_pin.sym} 1260 1390 0 0 {name=l92 lab=c1a_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1360 0 0 {name=C1BN1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1330 0 0 {name=l93 lab=sum_n}
C {lab_pin.sym} 1680 1390 0 0 {name=l94 lab=c1b_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1360 0 0 {name=C1BN2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1330 0 0 {name=l95 lab=sum_n}
C {lab_pin.sym} 2100 1390 0 0 {name=l96 lab=c1b_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1360 0 0 {name=C1BN3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 1330 0 0 {name=l97 lab=sum_n}
C {lab_pin.sym} 2520 1390 0 0 {name=l98 lab=c1b_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 1360 0 0 {name=C1BN4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 1330 0 0 {name=l99 lab=sum_n}
C {lab_pin.sym} 2940 1390 0 0 {name=l100 lab=c1b_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1620 0 0 {name=C2N1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1590 0 0 {name=l101 lab=sum_n}
C {lab_pin.sym} 0 1650 0 0 {name=l102 lab=c2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1620 0 0 {name=C2N2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1590 0 0 {name=l103 lab=sum_n}
C {lab_pin.sym} 420 1650 0 0 {name=l104 lab=c2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1620 0 0 {name=C2N3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1590 0 0 {name=l105 lab=sum_n}
C {lab_pin.sym} 840 1650 0 0 {name=l106 lab=c2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1620 0 0 {name=C2N4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1590 0 0 {name=l107 lab=sum_n}
C {lab_pin.sym} 1260 1650 0 0 {name=l108 lab=c2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1620 0 0 {name=C2N5 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1590 0 0 {name=l109 lab=sum_n}
C {lab_pin.sym} 1680 1650 0 0 {name=l110 lab=c2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1620 0 0 {name=C2N6 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1590 0 0 {name=l111 lab=sum_n}
C {lab_pin.sym} 2100 1650 0 0 {name=l112 lab=c2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1620 0 0 {name=C2N7 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 1590 0 0 {name=l113 lab=sum_n}
C {lab_pin.sym} 2520 1650 0 0 {name=l114 lab=c2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 1620 0 0 {name=C2N8 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 1590 0 0 {name=l115 lab=sum_n}
C {lab_pin.sym} 2940 1650 0 0 {name=l116 lab=c2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1880 0 0 {name=CSAN1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1850 0 0 {name=l117 lab=cs_top_n}
C {lab_pin.sym} 0 1910 0 0 {name=l118 lab=csa_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1880 0 0 {name=CSAN2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1850 0 0 {name=l119 lab=cs_top_n}
C {lab_pin.sym} 420 1910 0 0 {name=l120 lab=csa_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1880 0 0 {name=CSAN3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1850 0 0 {name=l121 lab=cs_top_n}
C {lab_pin.sym} 840 1910 0 0 {name=l122 lab=csa_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1880 0 0 {name=CSAN4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1850 0 0 {name=l123 lab=cs_top_n}
C {lab_pin.sym} 1260 1910 0 0 {name=l124 lab=csa_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1880 0 0 {name=CSBN1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1850 0 0 {name=l125 lab=cs_top_n}
C {lab_pin.sym} 1680 1910 0 0 {name=l126 lab=csb_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1880 0 0 {name=CSBN2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1850 0 0 {name=l127 lab=cs_top_n}
C {lab_pin.sym} 2100 1910 0 0 {name=l128 lab=csb_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1880 0 0 {name=CSBN3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 1850 0 0 {name=l129 lab=cs_top_n}
C {lab_pin.sym} 2520 1910 0 0 {name=l130 lab=csb_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 1880 0 0 {name=CSBN4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 1850 0 0 {name=l131 lab=cs_top_n}
C {lab_pin.sym} 2940 1910 0 0 {name=l132 lab=csb_n}
