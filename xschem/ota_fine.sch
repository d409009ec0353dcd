v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine opamp, switched telescopic} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 240 0 0 {name=p7 lab=en}
C {ipin.sym} -400 280 0 0 {name=p8 lab=enb}
C {ipin.sym} -400 320 0 0 {name=p9 lab=run}
C {ipin.sym} -400 360 0 0 {name=p10 lab=runb}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdda}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {ipin.sym} -400 480 0 0 {name=p13 lab=vcmi_f}
T {Bias branches, always on} 0 -80 0 0 0.4 0.4 {}
T {vcasn follows vcmi_f through replicas of M1 and M3, so M1 keeps about 0.2 V across it at every corner.} 0 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MB1 L=1 W=11 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=vdda}
T {diode at ib, 10 uA} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 60 0 0 {name=MB2 L=1 W=11 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 90 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 400 60 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 440 60 0 0 {name=l8 lab=vdda}
T {10 uA copy} 480 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 60 0 0 {name=MB3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 820 60 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 860 90 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 60 0 0 {name=l12 lab=vss}
T {tail reference, 10 uA} 900 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 60 0 0 {name=MB4 L=1 W=11 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 90 0 0 {name=l13 lab=vcasn}
C {lab_pin.sym} 1240 60 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 1280 60 0 0 {name=l16 lab=vdda}
T {10 uA copy} 1320 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MB5 L=0.4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=vcasn}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=vcasn}
C {lab_pin.sym} 20 350 0 0 {name=l19 lab=nb5}
C {lab_pin.sym} 20 320 0 0 {name=l20 lab=vss}
T {replica of M3 at its density} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 320 0 0 {name=RB8 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 290 0 0 {name=l21 lab=nb5}
C {lab_pin.sym} 420 350 0 0 {name=l22 lab=replica_tail}
C {lab_pin.sym} 400 320 0 0 {name=l23 lab=vss}
T {Vds of M1 above its tail, 0.14 V at 10 uA} 480 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=MB6 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l24 lab=vcasp}
C {lab_pin.sym} 820 320 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 860 350 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 860 320 0 0 {name=l27 lab=vss}
T {10 uA sink} 900 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 320 0 0 {name=MB7 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 350 0 0 {name=l28 lab=vcasp}
C {lab_pin.sym} 1240 320 0 0 {name=l29 lab=vcasp}
C {lab_pin.sym} 1280 290 0 0 {name=l30 lab=vdda}
C {lab_pin.sym} 1280 320 0 0 {name=l31 lab=vdda}
T {weak diode, M7 keeps 90 mV margin at ss_cold} 1320 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MB9 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l32 lab=vload}
C {lab_pin.sym} -20 580 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 20 610 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 580 0 0 {name=l35 lab=vss}
T {10 uA sink} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 580 0 0 {name=MB10 L=0.5 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l36 lab=vrep}
C {lab_pin.sym} 400 580 0 0 {name=l37 lab=vload}
C {lab_pin.sym} 440 550 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 440 580 0 0 {name=l39 lab=vdda}
T {replica of M7 at its own Vds} 480 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 580 0 0 {name=MB11 L=0.4 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=l40 lab=vload}
C {lab_pin.sym} 820 580 0 0 {name=l41 lab=vcasp}
C {lab_pin.sym} 860 550 0 0 {name=l42 lab=vrep}
C {lab_pin.sym} 860 580 0 0 {name=l43 lab=vdda}
T {replica of M5} 900 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 580 0 0 {name=MC1 L=5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 550 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1240 580 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 1280 610 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1280 580 0 0 {name=l47 lab=vss}
T {decoupling, absorbs turn-on kicks} 1320 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MC2 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l48 lab=vss}
C {lab_pin.sym} -20 840 0 0 {name=l49 lab=vcasn}
C {lab_pin.sym} 20 870 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 840 0 0 {name=MC3 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l52 lab=vdda}
C {lab_pin.sym} 400 840 0 0 {name=l53 lab=vcasp}
C {lab_pin.sym} 440 810 0 0 {name=l54 lab=vdda}
C {lab_pin.sym} 440 840 0 0 {name=l55 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 840 840 0 0 {name=MC4 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 870 0 0 {name=l56 lab=vdda}
C {lab_pin.sym} 820 840 0 0 {name=l57 lab=vcasp}
C {lab_pin.sym} 860 810 0 0 {name=l58 lab=vdda}
C {lab_pin.sym} 860 840 0 0 {name=l59 lab=vdda}
T {8 pF more on vcasp, which M5 and M6 kick at turn-on} 900 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 840 0 0 {name=MC5 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 870 0 0 {name=l60 lab=vdda}
C {lab_pin.sym} 1240 840 0 0 {name=l61 lab=vcasp}
C {lab_pin.sym} 1280 810 0 0 {name=l62 lab=vdda}
C {lab_pin.sym} 1280 840 0 0 {name=l63 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MC6 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l64 lab=vdda}
C {lab_pin.sym} -20 1100 0 0 {name=l65 lab=vcasp}
C {lab_pin.sym} 20 1070 0 0 {name=l66 lab=vdda}
C {lab_pin.sym} 20 1100 0 0 {name=l67 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100 0 0 {name=MC7 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1130 0 0 {name=l68 lab=vdda}
C {lab_pin.sym} 400 1100 0 0 {name=l69 lab=vcasp}
C {lab_pin.sym} 440 1070 0 0 {name=l70 lab=vdda}
C {lab_pin.sym} 440 1100 0 0 {name=l71 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 840 1100 0 0 {name=MC8 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1130 0 0 {name=l72 lab=vdda}
C {lab_pin.sym} 820 1100 0 0 {name=l73 lab=vcasp}
C {lab_pin.sym} 860 1070 0 0 {name=l74 lab=vdda}
C {lab_pin.sym} 860 1100 0 0 {name=l75 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1100 0 0 {name=MC9 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 0 {name=l76 lab=vdda}
C {lab_pin.sym} 1240 1100 0 0 {name=l77 lab=vcasp}
C {lab_pin.sym} 1280 1070 0 0 {name=l78 lab=vdda}
C {lab_pin.sym} 1280 1100 0 0 {name=l79 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=MC10 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1390 0 0 {name=l80 lab=vdda}
C {lab_pin.sym} -20 1360 0 0 {name=l81 lab=vcasp}
C {lab_pin.sym} 20 1330 0 0 {name=l82 lab=vdda}
C {lab_pin.sym} 20 1360 0 0 {name=l83 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 420 1360 0 0 {name=MC11 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1390 0 0 {name=l84 lab=vdda}
C {lab_pin.sym} 400 1360 0 0 {name=l85 lab=vcasp}
C {lab_pin.sym} 440 1330 0 0 {name=l86 lab=vdda}
C {lab_pin.sym} 440 1360 0 0 {name=l87 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 840 1360 0 0 {name=MD0 L=0.5 W=72 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1330 0 0 {name=l88 lab=enb}
C {lab_pin.sym} 820 1360 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 860 1390 0 0 {name=l90 lab=enb}
C {lab_pin.sym} 860 1360 0 0 {name=l91 lab=vss}
T {dummy, its channel takes back the charge M0 puts on vbn leaving triode, 72 um balances the wake-up at ss_hot and ss_cold} 900 1400 0 0 0.2 0.2 {}
T {Telescopic stage} 0 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1620 0 0 {name=M0 L=0.5 W=180 nf=18 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l92 lab=sink}
C {lab_pin.sym} -20 1620 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 20 1650 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 20 1620 0 0 {name=l95 lab=vss}
T {45 x MB3, 340 to 400 uA} 60 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1620 0 0 {name=MS1 L=0.15 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1590 0 0 {name=l96 lab=tail}
C {lab_pin.sym} 400 1620 0 0 {name=l97 lab=en}
C {lab_pin.sym} 440 1650 0 0 {name=l98 lab=sink}
C {lab_pin.sym} 440 1620 0 0 {name=l99 lab=vss}
T {M0 sits in triode while off} 480 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1620 0 0 {name=M1 L=0.2 W=48 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1590 0 0 {name=l100 lab=xn}
C {lab_pin.sym} 820 1620 0 0 {name=l101 lab=inp}
C {lab_pin.sym} 860 1650 0 0 {name=l102 lab=tail}
C {lab_pin.sym} 860 1620 0 0 {name=l103 lab=vss}
T {gm 2.70 mS at ss_hot} 900 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1620 0 0 {name=M2 L=0.2 W=48 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 0 {name=l104 lab=xp}
C {lab_pin.sym} 1240 1620 0 0 {name=l105 lab=inn}
C {lab_pin.sym} 1280 1650 0 0 {name=l106 lab=tail}
C {lab_pin.sym} 1280 1620 0 0 {name=l107 lab=vss}
T {gm 2.70 mS at ss_hot} 1320 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1880 0 0 {name=M3 L=0.4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l108 lab=outn}
C {lab_pin.sym} -20 1880 0 0 {name=l109 lab=vcasn}
C {lab_pin.sym} 20 1910 0 0 {name=l110 lab=xn}
C {lab_pin.sym} 20 1880 0 0 {name=l111 lab=vss}
T {L 0.4 for A0 >= 52 dB} 60 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1880 0 0 {name=M4 L=0.4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1850 0 0 {name=l112 lab=outp}
C {lab_pin.sym} 400 1880 0 0 {name=l113 lab=vcasn}
C {lab_pin.sym} 440 1910 0 0 {name=l114 lab=xp}
C {lab_pin.sym} 440 1880 0 0 {name=l115 lab=vss}
T {L 0.4 for A0 >= 52 dB} 480 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1880 0 0 {name=M5 L=0.4 W=120 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1910 0 0 {name=l116 lab=outn}
C {lab_pin.sym} 820 1880 0 0 {name=l117 lab=vcasp}
C {lab_pin.sym} 860 1850 0 0 {name=l118 lab=zn}
C {lab_pin.sym} 860 1880 0 0 {name=l119 lab=vdda}
T {L 0.4 for A0 >= 52 dB} 900 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1880 0 0 {name=M6 L=0.4 W=120 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1910 0 0 {name=l120 lab=outp}
C {lab_pin.sym} 1240 1880 0 0 {name=l121 lab=vcasp}
C {lab_pin.sym} 1280 1850 0 0 {name=l122 lab=zp}
C {lab_pin.sym} 1280 1880 0 0 {name=l123 lab=vdda}
T {L 0.4 for A0 >= 52 dB} 1320 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2140 0 0 {name=MS2N L=0.15 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l124 lab=zn}
C {lab_pin.sym} -20 2140 0 0 {name=l125 lab=enb}
C {lab_pin.sym} 20 2110 0 0 {name=l126 lab=yn}
C {lab_pin.sym} 20 2140 0 0 {name=l127 lab=vdda}
T {on the drain side so the load gates are not kicked} 60 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2140 0 0 {name=MS2P L=0.15 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2170 0 0 {name=l128 lab=zp}
C {lab_pin.sym} 400 2140 0 0 {name=l129 lab=enb}
C {lab_pin.sym} 440 2110 0 0 {name=l130 lab=yp}
C {lab_pin.sym} 440 2140 0 0 {name=l131 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 840 2140 0 0 {name=M7A L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2170 0 0 {name=l132 lab=yn}
C {lab_pin.sym} 820 2140 0 0 {name=l133 lab=vload}
C {lab_pin.sym} 860 2110 0 0 {name=l134 lab=vdda}
C {lab_pin.sym} 860 2140 0 0 {name=l135 lab=vdda}
T {half the load from the replica} 900 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2140 0 0 {name=M8A L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2170 0 0 {name=l136 lab=yp}
C {lab_pin.sym} 1240 2140 0 0 {name=l137 lab=vload}
C {lab_pin.sym} 1280 2110 0 0 {name=l138 lab=vdda}
C {lab_pin.sym} 1280 2140 0 0 {name=l139 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M7B L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l140 lab=yn}
C {lab_pin.sym} -20 2400 0 0 {name=l141 lab=vcmfb}
C {lab_pin.sym} 20 2370 0 0 {name=l142 lab=vdda}
C {lab_pin.sym} 20 2400 0 0 {name=l143 lab=vdda}
T {half under CMFB} 60 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2400 0 0 {name=M8B L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2430 0 0 {name=l144 lab=yp}
C {lab_pin.sym} 400 2400 0 0 {name=l145 lab=vcmfb}
C {lab_pin.sym} 440 2370 0 0 {name=l146 lab=vdda}
C {lab_pin.sym} 440 2400 0 0 {name=l147 lab=vdda}
T {Common-mode feedback} 0 2520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2660 0 0 {name=M9 L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l148 lab=dump}
C {lab_pin.sym} -20 2660 0 0 {name=l149 lab=outp}
C {lab_pin.sym} 20 2690 0 0 {name=l150 lab=cmt1}
C {lab_pin.sym} 20 2660 0 0 {name=l151 lab=vss}
T {lvt so the tail keeps headroom at 0.9 V} 60 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2660 0 0 {name=M10 L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2630 0 0 {name=l152 lab=vcmfb}
C {lab_pin.sym} 400 2660 0 0 {name=l153 lab=vcm}
C {lab_pin.sym} 440 2690 0 0 {name=l154 lab=cmt1}
C {lab_pin.sym} 440 2660 0 0 {name=l155 lab=vss}
T {linear to +-0.15 V} 480 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2660 0 0 {name=M11 L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2630 0 0 {name=l156 lab=dump}
C {lab_pin.sym} 820 2660 0 0 {name=l157 lab=outn}
C {lab_pin.sym} 860 2690 0 0 {name=l158 lab=cmt2}
C {lab_pin.sym} 860 2660 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 2660 0 0 {name=M12 L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 2630 0 0 {name=l160 lab=vcmfb}
C {lab_pin.sym} 1240 2660 0 0 {name=l161 lab=vcm}
C {lab_pin.sym} 1280 2690 0 0 {name=l162 lab=cmt2}
C {lab_pin.sym} 1280 2660 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2920 0 0 {name=M13 L=0.5 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l164 lab=cms1}
C {lab_pin.sym} -20 2920 0 0 {name=l165 lab=vbn}
C {lab_pin.sym} 20 2950 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 20 2920 0 0 {name=l167 lab=vss}
T {40 uA, low density for headroom} 60 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2920 0 0 {name=M14 L=0.5 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2890 0 0 {name=l168 lab=cms2}
C {lab_pin.sym} 400 2920 0 0 {name=l169 lab=vbn}
C {lab_pin.sym} 440 2950 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 440 2920 0 0 {name=l171 lab=vss}
T {40 uA, low density for headroom} 480 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2920 0 0 {name=MS3 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2890 0 0 {name=l172 lab=cmt1}
C {lab_pin.sym} 820 2920 0 0 {name=l173 lab=en}
C {lab_pin.sym} 860 2950 0 0 {name=l174 lab=cms1}
C {lab_pin.sym} 860 2920 0 0 {name=l175 lab=vss}
T {bias switch} 900 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2920 0 0 {name=MS4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2890 0 0 {name=l176 lab=cmt2}
C {lab_pin.sym} 1240 2920 0 0 {name=l177 lab=en}
C {lab_pin.sym} 1280 2950 0 0 {name=l178 lab=cms2}
C {lab_pin.sym} 1280 2920 0 0 {name=l179 lab=vss}
T {bias switch} 1320 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3180 0 0 {name=M15 L=0.5 W=13.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3210 0 0 {name=l180 lab=vcmfb}
C {lab_pin.sym} -20 3180 0 0 {name=l181 lab=vcmfb}
C {lab_pin.sym} 20 3150 0 0 {name=l182 lab=vdda}
C {lab_pin.sym} 20 3180 0 0 {name=l183 lab=vdda}
T {CM balanced at half the CMFB tail} 60 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3180 0 0 {name=M16 L=0.5 W=13.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3210 0 0 {name=l184 lab=dump}
C {lab_pin.sym} 400 3180 0 0 {name=l185 lab=dump}
C {lab_pin.sym} 440 3150 0 0 {name=l186 lab=vdda}
C {lab_pin.sym} 440 3180 0 0 {name=l187 lab=vdda}
T {matches M15 drain level} 480 3220 0 0 0.2 0.2 {}
T {Output clamps} 0 3300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3440 0 0 {name=S5 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3410 0 0 {name=l188 lab=vcmfb}
C {lab_pin.sym} -20 3440 0 0 {name=l189 lab=runb}
C {lab_pin.sym} 20 3470 0 0 {name=l190 lab=vload}
C {lab_pin.sym} 20 3440 0 0 {name=l191 lab=vss}
T {holds vcmfb near its final level while off} 60 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 3440 0 0 {name=S3N L=0.35 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 3410 0 0 {name=l192 lab=outp}
C {lab_pin.sym} 400 3440 0 0 {name=l193 lab=runb}
C {lab_pin.sym} 440 3470 0 0 {name=l194 lab=vcm}
C {lab_pin.sym} 440 3440 0 0 {name=l195 lab=vss}
T {lvt, 250 ohm at 0.9 V at ss_cold, resets the C2F plates to vcm in the gap} 480 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 3440 0 0 {name=S3P L=0.35 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 3470 0 0 {name=l196 lab=outp}
C {lab_pin.sym} 820 3440 0 0 {name=l197 lab=run}
C {lab_pin.sym} 860 3410 0 0 {name=l198 lab=vcm}
C {lab_pin.sym} 860 3440 0 0 {name=l199 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 3440 0 0 {name=S4N L=0.35 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 3410 0 0 {name=l200 lab=outn}
C {lab_pin.sym} 1240 3440 0 0 {name=l201 lab=runb}
C {lab_pin.sym} 1280 3470 0 0 {name=l202 lab=vcm}
C {lab_pin.sym} 1280 3440 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3700 0 0 {name=S4P L=0.35 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3730 0 0 {name=l204 lab=outn}
C {lab_pin.sym} -20 3700 0 0 {name=l205 lab=run}
C {lab_pin.sym} 20 3670 0 0 {name=l206 lab=vcm}
C {lab_pin.sym} 20 3700 0 0 {name=l207 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=MB12 L=0.2 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 0 {name=l401 lab=vdda}
C {lab_pin.sym} 1660 320 0 0 {name=l402 lab=vcmi_f}
C {lab_pin.sym} 1700 350 0 0 {name=l403 lab=replica_tail}
C {lab_pin.sym} 1700 320 0 0 {name=l404 lab=vss}
T {replica of M1 at its density, so vcasn follows the input level} 1740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=MB13 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l405 lab=replica_tail}
C {lab_pin.sym} 2080 320 0 0 {name=l406 lab=vbn}
C {lab_pin.sym} 2120 350 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 2120 320 0 0 {name=l408 lab=vss}
T {20 uA sink, half through MB5} 2160 360 0 0 0.2 0.2 {}
