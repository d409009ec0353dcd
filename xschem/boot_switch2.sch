v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out1}
C {ipin.sym} -400 120 0 0 {name=p3 lab=on}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.15 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=in}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=out1}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vss}
T {as in boot_switch, at the same boost ratio} 50 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l5 lab=in}
C {lab_pin.sym} 340 300 0 0 {name=l6 lab=track}
C {lab_pin.sym} 380 330 0 1 {name=l7 lab=boot_bot}
C {lab_pin.sym} 380 300 0 1 {name=l8 lab=vss}
T {gated by track, opens first at turn-off} 410 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M3 L=0.15 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l9 lab=boot_bot}
C {lab_pin.sym} 700 300 0 0 {name=l10 lab=bot_reset}
C {lab_pin.sym} 740 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l12 lab=vss}
T {holds boot_bot while the gate charges} 770 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 300 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l13 lab=boot_top}
C {lab_pin.sym} 1060 300 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 1100 330 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 300 0 1 {name=l16 lab=boot_top}
T {recharges C1 while off} 1130 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 300 0 0 {name=M5 L=0.15 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l17 lab=boot_top}
C {lab_pin.sym} 1420 300 0 0 {name=l18 lab=pass_gate}
C {lab_pin.sym} 1460 330 0 1 {name=l19 lab=gate}
C {lab_pin.sym} 1460 300 0 1 {name=l20 lab=boot_top}
T {gate follows boot_top both ways} 1490 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l22 lab=gate_low}
C {lab_pin.sym} 1820 330 0 1 {name=l23 lab=pass_gate}
C {lab_pin.sym} 1820 300 0 1 {name=l24 lab=vdd}
T {holds M5 off} 1850 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l25 lab=pass_gate}
C {lab_pin.sym} -20 560 0 0 {name=l26 lab=on}
C {lab_pin.sym} 20 590 0 1 {name=l27 lab=boot_bot}
C {lab_pin.sym} 20 560 0 1 {name=l28 lab=vss}
T {starts M5} 50 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 560 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 530 0 1 {name=l29 lab=pass_gate}
C {lab_pin.sym} 340 560 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 380 590 0 1 {name=l31 lab=boot_bot}
C {lab_pin.sym} 380 560 0 1 {name=l32 lab=vss}
T {keeps M5 Vgs at one boost} 410 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 560 0 0 {name=M9 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 530 0 1 {name=l33 lab=gate}
C {lab_pin.sym} 700 560 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 740 590 0 1 {name=l35 lab=gate_low}
C {lab_pin.sym} 740 560 0 1 {name=l36 lab=vss}
T {cascode for M10, Vds over 1.89 V at ff (make stress)} 770 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 560 0 0 {name=M10 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 530 0 1 {name=l37 lab=gate_low}
C {lab_pin.sym} 1060 560 0 0 {name=l38 lab=off}
C {lab_pin.sym} 1100 590 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1100 560 0 1 {name=l40 lab=vss}
T {scaled with the gate load, turn-off not timed} 1130 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 560 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 530 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1420 560 0 0 {name=l42 lab=on}
C {lab_pin.sym} 1460 590 0 1 {name=l43 lab=off}
C {lab_pin.sym} 1460 560 0 1 {name=l44 lab=vdd}
T {fast rise, M2 opens first} 1490 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 560 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l45 lab=off}
C {lab_pin.sym} 1780 560 0 0 {name=l46 lab=on}
C {lab_pin.sym} 1820 590 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1820 560 0 1 {name=l48 lab=vss}
T {fast fall at turn-on} 1850 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=M13 L=0.15 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 820 0 0 {name=l50 lab=on}
C {lab_pin.sym} 20 850 0 1 {name=l51 lab=bot_reset}
C {lab_pin.sym} 20 820 0 1 {name=l52 lab=vdd}
T {slow rise, M2 Vgs < 1.89 V at turn-off} 50 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 820 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 790 0 1 {name=l53 lab=bot_reset}
C {lab_pin.sym} 340 820 0 0 {name=l54 lab=on}
C {lab_pin.sym} 380 850 0 1 {name=l55 lab=bot_stack}
C {lab_pin.sym} 380 820 0 1 {name=l56 lab=vss}
T {releases boot_bot once the gate is up} 410 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 820 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 790 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 700 820 0 0 {name=l58 lab=gate_low}
C {lab_pin.sym} 740 850 0 1 {name=l59 lab=bot_reset}
C {lab_pin.sym} 740 820 0 1 {name=l60 lab=vdd}
T {gate sense} 770 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 820 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 790 0 1 {name=l61 lab=bot_stack}
C {lab_pin.sym} 1060 820 0 0 {name=l62 lab=gate_low}
C {lab_pin.sym} 1100 850 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1100 820 0 1 {name=l64 lab=vss}
T {gate sense} 1130 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 820 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 790 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1420 820 0 0 {name=l66 lab=bot_reset}
C {lab_pin.sym} 1460 850 0 1 {name=l67 lab=gate_low}
C {lab_pin.sym} 1460 820 0 1 {name=l68 lab=vdd}
T {lifts gate_low, M9 Vds < 1.89 V} 1490 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 820 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 790 0 1 {name=l69 lab=gate}
C {lab_pin.sym} 1780 820 0 0 {name=l70 lab=boot_bot}
C {lab_pin.sym} 1820 850 0 1 {name=l71 lab=track}
C {lab_pin.sym} 1820 820 0 1 {name=l72 lab=boot_top}
T {weak, track follows gate} 1850 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l73 lab=track}
C {lab_pin.sym} -20 1080 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 20 1110 0 1 {name=l75 lab=gate_low}
C {lab_pin.sym} 20 1080 0 1 {name=l76 lab=vss}
T {opens M2 before the gate falls} 50 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1080 0 0 {name=C1 model=cap_mim_m3_1 W=18.4 L=18.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 1050 0 0 {name=l77 lab=boot_top}
C {lab_pin.sym} 360 1110 0 0 {name=l78 lab=boot_bot}
T {boost cap 0.69 pF, 9.6 x both M1 gates} 410 1125 0 0 0.2 0.2 {}
C {capa.sym} 720 1080 0 0 {name=C2 m=1 value=8f lvs_ignore=open}
C {lab_pin.sym} 720 1050 0 0 {name=l79 lab=boot_bot}
C {lab_pin.sym} 720 1110 0 0 {name=l80 lab=vss}
T {MIM bottom plate, estimated} 770 1125 0 0 0.2 0.2 {}
C {capa.sym} 1080 1080 0 0 {name=C3 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 1080 1050 0 0 {name=l81 lab=gate}
C {lab_pin.sym} 1080 1110 0 0 {name=l82 lab=vss}
T {gate wire, estimated} 1130 1125 0 0 0.2 0.2 {}
C {opin.sym} -400 80 0 0 {name=p6 lab=out2}
C {sky130_fd_pr/nfet_01v8.sym} -360 300 0 0 {name=M1b L=0.15 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 270 0 1 {name=l20 lab=in}
C {lab_pin.sym} -380 300 0 0 {name=l21 lab=gate}
C {lab_pin.sym} -340 330 0 1 {name=l22 lab=out2}
C {lab_pin.sym} -340 300 0 1 {name=l23 lab=vss}
T {same as M1, one a plate} -310 345 0 0 0.2 0.2 {}
