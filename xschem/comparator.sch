v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ra}
C {iopin.sym} -400 120 0 0 {name=p4 lab=rb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=phi1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=strobe}
C {opin.sym} -400 240 0 0 {name=p7 lab=dp}
C {opin.sym} -400 280 0 0 {name=p8 lab=dn}
C {opin.sym} -400 320 0 0 {name=p9 lab=q}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 330 0 0 {name=l2 lab=shift_p}
T {about 25 fF, kT/C negligible} 50 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 300 0 0 {name=C2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 270 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 360 330 0 0 {name=l4 lab=shift_n}
T {about 25 fF, kT/C negligible} 410 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 300 0 0 {name=C3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 720 330 0 0 {name=l6 lab=ra}
T {about 25 fF, kT/C negligible} 770 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 300 0 0 {name=C4 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 270 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 1080 330 0 0 {name=l8 lab=ra}
T {about 25 fF, kT/C negligible} 1130 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 300 0 0 {name=C5 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 270 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 1440 330 0 0 {name=l10 lab=ra}
T {about 25 fF, kT/C negligible} 1490 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C6 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 1800 330 0 0 {name=l12 lab=ra}
T {about 25 fF, kT/C negligible} 1850 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 300 0 0 {name=C7 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 270 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 2160 330 0 0 {name=l14 lab=ra}
T {about 25 fF, kT/C negligible} 2210 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 300 0 0 {name=C8 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 2520 330 0 0 {name=l16 lab=ra}
T {sets the 1/8 step with the latch load and switch feedthrough} 2570 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 560 0 0 {name=C9 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 0 590 0 0 {name=l18 lab=rb}
T {about 25 fF, kT/C negligible} 50 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 560 0 0 {name=C10 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 530 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 360 590 0 0 {name=l20 lab=rb}
T {about 25 fF, kT/C negligible} 410 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 560 0 0 {name=C11 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 530 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 720 590 0 0 {name=l22 lab=rb}
T {about 25 fF, kT/C negligible} 770 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 560 0 0 {name=C12 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 530 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 1080 590 0 0 {name=l24 lab=rb}
T {about 25 fF, kT/C negligible} 1130 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 560 0 0 {name=C13 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 530 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 1440 590 0 0 {name=l26 lab=rb}
T {about 25 fF, kT/C negligible} 1490 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 560 0 0 {name=C14 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 530 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 1800 590 0 0 {name=l28 lab=rb}
T {sets the 1/8 step with the latch load and switch feedthrough} 1850 605 0 0 0.2 0.2 {}
C {capa.sym} 2160 560 0 0 {name=C15 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2160 530 0 0 {name=l29 lab=shift_p}
C {lab_pin.sym} 2160 590 0 0 {name=l30 lab=vss}
T {MIM bottom plate, estimated} 2210 605 0 0 0.2 0.2 {}
C {capa.sym} 2520 560 0 0 {name=C16 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2520 530 0 0 {name=l31 lab=shift_n}
C {lab_pin.sym} 2520 590 0 0 {name=l32 lab=vss}
T {MIM bottom plate, estimated} 2570 605 0 0 0.2 0.2 {}
C {capa.sym} 0 820 0 0 {name=C17 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 0 790 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 0 850 0 0 {name=l34 lab=vss}
T {wire, estimated} 50 865 0 0 0.2 0.2 {}
C {capa.sym} 360 820 0 0 {name=C18 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 360 790 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 360 850 0 0 {name=l36 lab=vss}
T {wire, estimated} 410 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 820 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 790 0 1 {name=l37 lab=shift_p}
C {lab_pin.sym} 700 820 0 0 {name=l38 lab=phi1}
C {lab_pin.sym} 740 850 0 1 {name=l39 lab=ra}
C {lab_pin.sym} 740 820 0 1 {name=l40 lab=vss}
T {0.8 kohm at 0.5 V, ss_cold} 770 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 820 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 790 0 1 {name=l41 lab=ra}
C {lab_pin.sym} 1060 820 0 0 {name=l42 lab=phi1_n}
C {lab_pin.sym} 1100 850 0 1 {name=l43 lab=shift_p}
C {lab_pin.sym} 1100 820 0 1 {name=l44 lab=vdd}
T {2.5 kohm at 1.3 V, ss_cold} 1130 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 820 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 790 0 1 {name=l45 lab=shift_p}
C {lab_pin.sym} 1420 820 0 0 {name=l46 lab=phi1_n}
C {lab_pin.sym} 1460 850 0 1 {name=l47 lab=rb}
C {lab_pin.sym} 1460 820 0 1 {name=l48 lab=vss}
T {0.8 kohm at 0.5 V, ss_cold} 1490 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 820 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 790 0 1 {name=l49 lab=rb}
C {lab_pin.sym} 1780 820 0 0 {name=l50 lab=phi1}
C {lab_pin.sym} 1820 850 0 1 {name=l51 lab=shift_p}
C {lab_pin.sym} 1820 820 0 1 {name=l52 lab=vdd}
T {2.5 kohm at 1.3 V, ss_cold} 1850 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 820 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 790 0 1 {name=l53 lab=shift_n}
C {lab_pin.sym} 2140 820 0 0 {name=l54 lab=phi1}
C {lab_pin.sym} 2180 850 0 1 {name=l55 lab=rb}
C {lab_pin.sym} 2180 820 0 1 {name=l56 lab=vss}
T {0.8 kohm at 0.5 V, ss_cold} 2210 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 820 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 790 0 1 {name=l57 lab=rb}
C {lab_pin.sym} 2500 820 0 0 {name=l58 lab=phi1_n}
C {lab_pin.sym} 2540 850 0 1 {name=l59 lab=shift_n}
C {lab_pin.sym} 2540 820 0 1 {name=l60 lab=vdd}
T {2.5 kohm at 1.3 V, ss_cold} 2570 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l61 lab=shift_n}
C {lab_pin.sym} -20 1080 0 0 {name=l62 lab=phi1_n}
C {lab_pin.sym} 20 1110 0 1 {name=l63 lab=ra}
C {lab_pin.sym} 20 1080 0 1 {name=l64 lab=vss}
T {0.8 kohm at 0.5 V, ss_cold} 50 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1080 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1050 0 1 {name=l65 lab=ra}
C {lab_pin.sym} 340 1080 0 0 {name=l66 lab=phi1}
C {lab_pin.sym} 380 1110 0 1 {name=l67 lab=shift_n}
C {lab_pin.sym} 380 1080 0 1 {name=l68 lab=vdd}
T {2.5 kohm at 1.3 V, ss_cold} 410 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1080 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1050 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 700 1080 0 0 {name=l70 lab=phi1}
C {lab_pin.sym} 740 1110 0 1 {name=l71 lab=phi1_n}
C {lab_pin.sym} 740 1080 0 1 {name=l72 lab=vdd}
T {local phi1 complement} 770 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1080 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1050 0 1 {name=l73 lab=phi1_n}
C {lab_pin.sym} 1060 1080 0 0 {name=l74 lab=phi1}
C {lab_pin.sym} 1100 1110 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1100 1080 0 1 {name=l76 lab=vss}
T {local phi1 complement} 1130 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1080 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1050 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 1420 1080 0 0 {name=l78 lab=strobe}
C {lab_pin.sym} 1460 1110 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1460 1080 0 1 {name=l80 lab=vss}
T {decision 1.2 ns at 100 mV, ss_cold} 1490 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1080 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1050 0 1 {name=l81 lab=src_p}
C {lab_pin.sym} 1780 1080 0 0 {name=l82 lab=inp}
C {lab_pin.sym} 1820 1110 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 1820 1080 0 1 {name=l84 lab=vss}
T {W*L 1 um2 for offset} 1850 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1080 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1050 0 1 {name=l85 lab=src_n}
C {lab_pin.sym} 2140 1080 0 0 {name=l86 lab=inn}
C {lab_pin.sym} 2180 1110 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 2180 1080 0 1 {name=l88 lab=vss}
T {W*L 1 um2 for offset} 2210 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1080 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1050 0 1 {name=l89 lab=lat_p}
C {lab_pin.sym} 2500 1080 0 0 {name=l90 lab=lat_n}
C {lab_pin.sym} 2540 1110 0 1 {name=l91 lab=src_p}
C {lab_pin.sym} 2540 1080 0 1 {name=l92 lab=vss}
T {regeneration} 2570 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1340 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l93 lab=lat_n}
C {lab_pin.sym} -20 1340 0 0 {name=l94 lab=lat_p}
C {lab_pin.sym} 20 1370 0 1 {name=l95 lab=src_n}
C {lab_pin.sym} 20 1340 0 1 {name=l96 lab=vss}
T {regeneration} 50 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1340 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1310 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 340 1340 0 0 {name=l98 lab=lat_n}
C {lab_pin.sym} 380 1370 0 1 {name=l99 lab=lat_p}
C {lab_pin.sym} 380 1340 0 1 {name=l100 lab=vdd}
T {regeneration} 410 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1340 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1310 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 700 1340 0 0 {name=l102 lab=lat_p}
C {lab_pin.sym} 740 1370 0 1 {name=l103 lab=lat_n}
C {lab_pin.sym} 740 1340 0 1 {name=l104 lab=vdd}
T {regeneration} 770 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1340 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1310 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1060 1340 0 0 {name=l106 lab=strobe}
C {lab_pin.sym} 1100 1370 0 1 {name=l107 lab=lat_p}
C {lab_pin.sym} 1100 1340 0 1 {name=l108 lab=vdd}
T {resets before phi1} 1130 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1340 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1310 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1420 1340 0 0 {name=l110 lab=strobe}
C {lab_pin.sym} 1460 1370 0 1 {name=l111 lab=lat_n}
C {lab_pin.sym} 1460 1340 0 1 {name=l112 lab=vdd}
T {resets before phi1} 1490 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1340 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1310 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1780 1340 0 0 {name=l114 lab=strobe}
C {lab_pin.sym} 1820 1370 0 1 {name=l115 lab=src_p}
C {lab_pin.sym} 1820 1340 0 1 {name=l116 lab=vdd}
T {resets before phi1} 1850 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1340 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1310 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2140 1340 0 0 {name=l118 lab=strobe}
C {lab_pin.sym} 2180 1370 0 1 {name=l119 lab=src_n}
C {lab_pin.sym} 2180 1340 0 1 {name=l120 lab=vdd}
T {resets before phi1} 2210 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1340 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1310 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2500 1340 0 0 {name=l122 lab=lat_p}
C {lab_pin.sym} 2540 1370 0 1 {name=l123 lab=dp}
C {lab_pin.sym} 2540 1340 0 1 {name=l124 lab=vdd}
T {equal loads on both latch sides} 2570 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l125 lab=dp}
C {lab_pin.sym} -20 1600 0 0 {name=l126 lab=lat_p}
C {lab_pin.sym} 20 1630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l128 lab=vss}
T {equal loads on both latch sides} 50 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1600 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1570 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 340 1600 0 0 {name=l130 lab=lat_n}
C {lab_pin.sym} 380 1630 0 1 {name=l131 lab=dn}
C {lab_pin.sym} 380 1600 0 1 {name=l132 lab=vdd}
T {equal loads on both latch sides} 410 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1600 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=l133 lab=dn}
C {lab_pin.sym} 700 1600 0 0 {name=l134 lab=lat_n}
C {lab_pin.sym} 740 1630 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 740 1600 0 1 {name=l136 lab=vss}
T {equal loads on both latch sides} 770 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1600 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1570 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1060 1600 0 0 {name=l138 lab=dn}
C {lab_pin.sym} 1100 1630 0 1 {name=l139 lab=q_up}
C {lab_pin.sym} 1100 1600 0 1 {name=l140 lab=vdd}
T {set-reset latch} 1130 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1600 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l141 lab=q_up}
C {lab_pin.sym} 1420 1600 0 0 {name=l142 lab=q_n}
C {lab_pin.sym} 1460 1630 0 1 {name=l143 lab=q}
C {lab_pin.sym} 1460 1600 0 1 {name=l144 lab=vdd}
T {set-reset latch} 1490 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l145 lab=q}
C {lab_pin.sym} 1780 1600 0 0 {name=l146 lab=dn}
C {lab_pin.sym} 1820 1630 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1820 1600 0 1 {name=l148 lab=vss}
T {set-reset latch} 1850 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1600 0 0 {name=M29 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1570 0 1 {name=l149 lab=q}
C {lab_pin.sym} 2140 1600 0 0 {name=l150 lab=q_n}
C {lab_pin.sym} 2180 1630 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2180 1600 0 1 {name=l152 lab=vss}
T {set-reset latch} 2210 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1600 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1570 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2500 1600 0 0 {name=l154 lab=dp}
C {lab_pin.sym} 2540 1630 0 1 {name=l155 lab=qn_up}
C {lab_pin.sym} 2540 1600 0 1 {name=l156 lab=vdd}
T {set-reset latch} 2570 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1860 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l157 lab=qn_up}
C {lab_pin.sym} -20 1860 0 0 {name=l158 lab=q}
C {lab_pin.sym} 20 1890 0 1 {name=l159 lab=q_n}
C {lab_pin.sym} 20 1860 0 1 {name=l160 lab=vdd}
T {set-reset latch} 50 1905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1860 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1830 0 1 {name=l161 lab=q_n}
C {lab_pin.sym} 340 1860 0 0 {name=l162 lab=dp}
C {lab_pin.sym} 380 1890 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 380 1860 0 1 {name=l164 lab=vss}
T {set-reset latch} 410 1905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1860 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1830 0 1 {name=l165 lab=q_n}
C {lab_pin.sym} 700 1860 0 0 {name=l166 lab=q}
C {lab_pin.sym} 740 1890 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 740 1860 0 1 {name=l168 lab=vss}
T {set-reset latch} 770 1905 0 0 0.2 0.2 {}
