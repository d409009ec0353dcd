v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MREP L=0.15 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vddr}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {same drop as MS1 at 30 uA} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MREF L=0.2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vddr}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdda}
T {A3 unit, 10 uA from ib} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MREFN L=0.2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vddr}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdda}
T {10 uA into vbn} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MBN L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {unit of the tails, 10 uA, half density for tail headroom} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MXR L=0.2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=vxref}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vxref}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vddr}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdda}
T {A3 unit at one tail unit of current} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MXN L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vxref}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {tail unit, 10 uA} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MS1 L=0.15 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=vdds}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdda}
T {header, under 30 mV drop at 0.7 mA} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MS2 L=0.15 W=90 nf=18 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l29 lab=vsss}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=en}
C {lab_pin.sym} 420 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 260 0 0 {name=l32 lab=vss}
T {footer, under 10 mV drop at 0.7 mA, so the tails keep their share of vbn} 460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 260 0 0 {name=MA1P L=0.35 W=48 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 780 260 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 820 290 0 0 {name=l35 lab=tail1}
C {lab_pin.sym} 820 260 0 0 {name=l36 lab=vss}
T {A1, lvt for tail headroom} 860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 260 0 0 {name=MA1N L=0.35 W=48 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 1220 290 0 0 {name=l39 lab=tail1}
C {lab_pin.sym} 1220 260 0 0 {name=l40 lab=vss}
T {A1, lvt for tail headroom} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MT1 L=0.5 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l41 lab=tail1}
C {lab_pin.sym} 1580 260 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1620 290 0 0 {name=l43 lab=vsss}
C {lab_pin.sym} 1620 260 0 0 {name=l44 lab=vss}
T {fixed share, 60 uA} 1660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=MT2 L=0.5 W=108 nf=18 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l45 lab=tail1}
C {lab_pin.sym} 1980 260 0 0 {name=l46 lab=cmc}
C {lab_pin.sym} 2020 290 0 0 {name=l47 lab=vsss}
C {lab_pin.sym} 2020 260 0 0 {name=l48 lab=vss}
T {540 uA at cmc = vbn, set by the output CMFB} 2060 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MA3P L=0.2 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=outp}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=xp}
C {lab_pin.sym} 20 490 0 0 {name=l51 lab=vdds}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdda}
T {30 units of MREF} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=MA3N L=0.2 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 380 520 0 0 {name=l54 lab=xn}
C {lab_pin.sym} 420 490 0 0 {name=l55 lab=vdds}
C {lab_pin.sym} 420 520 0 0 {name=l56 lab=vdda}
T {30 units of MREF} 460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 520 0 0 {name=MA2P L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l57 lab=xp}
C {lab_pin.sym} 780 520 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 820 550 0 0 {name=l59 lab=tail2}
C {lab_pin.sym} 820 520 0 0 {name=l60 lab=vss}
T {A2, lvt so MT3 keeps headroom with inputs at 0.98 V} 860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 520 0 0 {name=MA2N L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l61 lab=xn}
C {lab_pin.sym} 1180 520 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 1220 550 0 0 {name=l63 lab=tail2}
C {lab_pin.sym} 1220 520 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 520 0 0 {name=ML2P L=0.2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l65 lab=xp}
C {lab_pin.sym} 1580 520 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 1620 490 0 0 {name=l67 lab=vdds}
C {lab_pin.sym} 1620 520 0 0 {name=l68 lab=vdda}
T {half unit, 5 uA} 1660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 520 0 0 {name=ML2N L=0.2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 550 0 0 {name=l69 lab=xn}
C {lab_pin.sym} 1980 520 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 2020 490 0 0 {name=l71 lab=vdds}
C {lab_pin.sym} 2020 520 0 0 {name=l72 lab=vdda}
T {half unit, 5 uA} 2060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MT3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=tail2}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=cmx}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=vsss}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vss}
T {tail set by x CMFB} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 780 0 0 {name=MC1T L=0.2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 810 0 0 {name=l77 lab=cm1}
C {lab_pin.sym} 380 780 0 0 {name=l78 lab=ib}
C {lab_pin.sym} 420 750 0 0 {name=l79 lab=vdds}
C {lab_pin.sym} 420 780 0 0 {name=l80 lab=vdda}
T {10 uA} 460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 780 0 0 {name=MC1P L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 810 0 0 {name=l81 lab=vsss}
C {lab_pin.sym} 780 780 0 0 {name=l82 lab=xp}
C {lab_pin.sym} 820 750 0 0 {name=l83 lab=cm1}
C {lab_pin.sym} 820 780 0 0 {name=l84 lab=vdda}
T {lvt, x is 0.53 V at ss_cold. Strong inversion, so that the pair follows the square law of A3 and holds its total current, rather than steering fully under the x swing.} 860 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 780 0 0 {name=MC1N L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l85 lab=vsss}
C {lab_pin.sym} 1180 780 0 0 {name=l86 lab=xn}
C {lab_pin.sym} 1220 750 0 0 {name=l87 lab=cm1}
C {lab_pin.sym} 1220 780 0 0 {name=l88 lab=vdda}
T {lvt, as MC1P} 1260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 780 0 0 {name=MC1R L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 810 0 0 {name=l89 lab=cmx}
C {lab_pin.sym} 1580 780 0 0 {name=l90 lab=vxref}
C {lab_pin.sym} 1620 750 0 0 {name=l91 lab=cm1}
C {lab_pin.sym} 1620 780 0 0 {name=l92 lab=vdda}
T {reference side} 1660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=MC1D L=0.5 W=1.2121212121212122 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 0 {name=l93 lab=cmx}
C {lab_pin.sym} 1980 780 0 0 {name=l94 lab=cmx}
C {lab_pin.sym} 2020 810 0 0 {name=l95 lab=vsss}
C {lab_pin.sym} 2020 780 0 0 {name=l96 lab=vss}
T {MT3 over 3.3, centers xp on vxref over the corners} 2060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MC2T L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l97 lab=cm2}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 20 1070 0 0 {name=l99 lab=vsss}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=vss}
T {20 uA} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1040 0 0 {name=MC2S L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1010 0 0 {name=l101 lab=cms}
C {lab_pin.sym} 380 1040 0 0 {name=l102 lab=sense}
C {lab_pin.sym} 420 1070 0 0 {name=l103 lab=cm2}
C {lab_pin.sym} 420 1040 0 0 {name=l104 lab=vss}
T {lvt, tail headroom at ss_cold} 460 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1040 0 0 {name=MC2R L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1010 0 0 {name=l105 lab=vdds}
C {lab_pin.sym} 780 1040 0 0 {name=l106 lab=vcm}
C {lab_pin.sym} 820 1070 0 0 {name=l107 lab=cm2}
C {lab_pin.sym} 820 1040 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=MC2D L=0.2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l109 lab=cms}
C {lab_pin.sym} 1180 1040 0 0 {name=l110 lab=cms}
C {lab_pin.sym} 1220 1010 0 0 {name=l111 lab=vdds}
C {lab_pin.sym} 1220 1040 0 0 {name=l112 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1040 0 0 {name=MC2M L=0.2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l113 lab=cmc}
C {lab_pin.sym} 1580 1040 0 0 {name=l114 lab=cms}
C {lab_pin.sym} 1620 1010 0 0 {name=l115 lab=vdds}
C {lab_pin.sym} 1620 1040 0 0 {name=l116 lab=vdda}
T {x4, 40 uA} 1660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1040 0 0 {name=MC2N L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 0 {name=l117 lab=cmc}
C {lab_pin.sym} 1980 1040 0 0 {name=l118 lab=cmc}
C {lab_pin.sym} 2020 1070 0 0 {name=l119 lab=vsss}
C {lab_pin.sym} 2020 1040 0 0 {name=l120 lab=vss}
T {same density as MBN, so clamp to vbn} 2060 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MKXP L=0.15 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l121 lab=xp}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=runb}
C {lab_pin.sym} 20 1330 0 0 {name=l123 lab=vxref}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=vss}
T {Plain CMOS clamps, although their levels sit between 0.53 and 1.07 V. They carry no current while the opamp is off and only hold each node at its own reference level. The x clamps are W 12 so that xp and xn are back at vxref when run rises after the vdds step at en.} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MKBXP L=0.15 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1330 0 0 {name=l125 lab=xp}
C {lab_pin.sym} 380 1300 0 0 {name=l126 lab=run}
C {lab_pin.sym} 420 1270 0 0 {name=l127 lab=vxref}
C {lab_pin.sym} 420 1300 0 0 {name=l128 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MKXN L=0.15 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l129 lab=xn}
C {lab_pin.sym} 780 1300 0 0 {name=l130 lab=runb}
C {lab_pin.sym} 820 1330 0 0 {name=l131 lab=vxref}
C {lab_pin.sym} 820 1300 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MKBXN L=0.15 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 0 {name=l133 lab=xn}
C {lab_pin.sym} 1180 1300 0 0 {name=l134 lab=run}
C {lab_pin.sym} 1220 1270 0 0 {name=l135 lab=vxref}
C {lab_pin.sym} 1220 1300 0 0 {name=l136 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MKCMS L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l137 lab=cms}
C {lab_pin.sym} 1580 1300 0 0 {name=l138 lab=runb}
C {lab_pin.sym} 1620 1330 0 0 {name=l139 lab=ib}
C {lab_pin.sym} 1620 1300 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1300 0 0 {name=MKBCMS L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 0 {name=l141 lab=cms}
C {lab_pin.sym} 1980 1300 0 0 {name=l142 lab=run}
C {lab_pin.sym} 2020 1270 0 0 {name=l143 lab=ib}
C {lab_pin.sym} 2020 1300 0 0 {name=l144 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MKCMC L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l145 lab=cmc}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=runb}
C {lab_pin.sym} 20 1590 0 0 {name=l147 lab=vbn}
C {lab_pin.sym} 20 1560 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1560 0 0 {name=MKBCMC L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1590 0 0 {name=l149 lab=cmc}
C {lab_pin.sym} 380 1560 0 0 {name=l150 lab=run}
C {lab_pin.sym} 420 1530 0 0 {name=l151 lab=vbn}
C {lab_pin.sym} 420 1560 0 0 {name=l152 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 1560 0 0 {name=MKCMX L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l153 lab=cmx}
C {lab_pin.sym} 780 1560 0 0 {name=l154 lab=runb}
C {lab_pin.sym} 820 1590 0 0 {name=l155 lab=vbn}
C {lab_pin.sym} 820 1560 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1560 0 0 {name=MKBCMX L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 0 {name=l157 lab=cmx}
C {lab_pin.sym} 1180 1560 0 0 {name=l158 lab=run}
C {lab_pin.sym} 1220 1530 0 0 {name=l159 lab=vbn}
C {lab_pin.sym} 1220 1560 0 0 {name=l160 lab=vdda}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1920 0 0 {name=RSP L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 1920 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 0 1890 0 0 {name=l162 lab=outp}
C {lab_pin.sym} 0 1950 0 0 {name=l163 lab=sense}
T {150 kOhm, sense keeps its gain at full swing} 40 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1920 0 0 {name=RSN L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 380 1920 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 400 1890 0 0 {name=l165 lab=outn}
C {lab_pin.sym} 400 1950 0 0 {name=l166 lab=sense}
T {150 kOhm} 440 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1920 0 0 {name=CSP model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1890 0 0 {name=l167 lab=outp}
C {lab_pin.sym} 800 1950 0 0 {name=l168 lab=sense}
T {bypass for the CM loop} 840 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1920 0 0 {name=CSN model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1890 0 0 {name=l169 lab=outn}
C {lab_pin.sym} 1200 1950 0 0 {name=l170 lab=sense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1920 0 0 {name=CNP model=cap_mim_m3_1 W=2.25 L=2.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1890 0 0 {name=l171 lab=inp}
C {lab_pin.sym} 1600 1950 0 0 {name=l172 lab=outp}
T {cancels most of the A1 drain overlap, about 10 fF} 1640 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1920 0 0 {name=CNN model=cap_mim_m3_1 W=2.25 L=2.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1890 0 0 {name=l173 lab=inn}
C {lab_pin.sym} 2000 1950 0 0 {name=l174 lab=outn}
C {capa.sym} 0 2120 0 0 {name=CWP m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 0 2090 0 0 {name=l175 lab=outp}
C {lab_pin.sym} 0 2150 0 0 {name=l176 lab=vss}
T {estimated} 40 2160 0 0 0.2 0.2 {}
C {capa.sym} 400 2120 0 0 {name=CWN m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 400 2090 0 0 {name=l177 lab=outn}
C {lab_pin.sym} 400 2150 0 0 {name=l178 lab=vss}
T {estimated} 440 2160 0 0 0.2 0.2 {}
C {capa.sym} 800 2120 0 0 {name=CWXP m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 800 2090 0 0 {name=l179 lab=xp}
C {lab_pin.sym} 800 2150 0 0 {name=l180 lab=vss}
T {estimated} 840 2160 0 0 0.2 0.2 {}
C {capa.sym} 1200 2120 0 0 {name=CWXN m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1200 2090 0 0 {name=l181 lab=xn}
C {lab_pin.sym} 1200 2150 0 0 {name=l182 lab=vss}
T {estimated} 1240 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2120 0 0 {name=CDX model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 2090 0 0 {name=l183 lab=vxref}
C {lab_pin.sym} 1600 2150 0 0 {name=l184 lab=vss}
T {2 pF, holds vxref through the vdds step at en. Tied to vss so that the diode MXR pulls vxref up at power-up, rather than 10 uA pulling it down from vdda.} 1640 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2120 0 0 {name=CDN model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2090 0 0 {name=l185 lab=vbn}
C {lab_pin.sym} 2000 2150 0 0 {name=l186 lab=vdda}
T {2 pF, holds vbn through the vsss step at en. Tied to vdda so that vbn starts high and the diode MBN pulls it down, rather than 10 uA charging it from ground.} 2040 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2320 0 0 {name=CDI model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2290 0 0 {name=l187 lab=ib}
C {lab_pin.sym} 0 2350 0 0 {name=l188 lab=vss}
T {1 pF, holds ib through the enable steps, on vss for a fast start like vxref} 40 2360 0 0 0.2 0.2 {}
