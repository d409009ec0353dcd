v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 40 0 0 {name=p2 lab=ib_c}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ib_f}
C {opin.sym} -400 160 0 0 {name=p4 lab=vcmi_c}
C {opin.sym} -400 200 0 0 {name=p5 lab=vcmi_f}
C {iopin.sym} -400 280 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 320 0 0 {name=p7 lab=vss}
T {Current mirrors} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=vss}
T {reference, 10 uA} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l12 lab=ib_c}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l15 lab=vss}
T {10 uA to ota_coarse, L 2 for ro} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l16 lab=ib_f}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l19 lab=vss}
T {10 uA to ota_fine, L 2 for ro} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l20 lab=tail_c}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 1220 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l23 lab=vss}
T {first-stage tail, 10 uA} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M4 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l24 lab=tail_f}
C {lab_pin.sym} 1580 0 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 1620 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l27 lab=vss}
T {buffer tail, 20 uA} 1660 40 0 0 0.2 0.2 {}
T {Reset level, a ratio of vdda} 0 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R1 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 330 0 0 {name=l28 lab=vdda}
C {lab_pin.sym} 0 390 0 0 {name=l29 lab=n1}
C {lab_pin.sym} -20 360 0 0 {name=l30 lab=vss}
T {17 kohm unit, matched ratio} 40 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 360 0 0 {name=R2 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 330 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 200 390 0 0 {name=l32 lab=n2}
C {lab_pin.sym} 180 360 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 360 0 0 {name=R3 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 330 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 400 390 0 0 {name=l35 lab=n3}
C {lab_pin.sym} 380 360 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 360 0 0 {name=R4 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 330 0 0 {name=l37 lab=n3}
C {lab_pin.sym} 600 390 0 0 {name=l38 lab=n4}
C {lab_pin.sym} 580 360 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 360 0 0 {name=R5 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 330 0 0 {name=l40 lab=n4}
C {lab_pin.sym} 800 390 0 0 {name=l41 lab=n5}
C {lab_pin.sym} 780 360 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 360 0 0 {name=R6 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 330 0 0 {name=l43 lab=n5}
C {lab_pin.sym} 1000 390 0 0 {name=l44 lab=n6}
C {lab_pin.sym} 980 360 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 360 0 0 {name=R7 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 330 0 0 {name=l46 lab=n6}
C {lab_pin.sym} 1200 390 0 0 {name=l47 lab=n7}
C {lab_pin.sym} 1180 360 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 360 0 0 {name=R8 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 330 0 0 {name=l49 lab=n7}
C {lab_pin.sym} 1400 390 0 0 {name=l50 lab=n8}
C {lab_pin.sym} 1380 360 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 360 0 0 {name=R9 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 330 0 0 {name=l52 lab=n8}
C {lab_pin.sym} 1600 390 0 0 {name=l53 lab=n9}
C {lab_pin.sym} 1580 360 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 360 0 0 {name=R10 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 330 0 0 {name=l55 lab=n9}
C {lab_pin.sym} 1800 390 0 0 {name=l56 lab=n10}
C {lab_pin.sym} 1780 360 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R11 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l58 lab=n10}
C {lab_pin.sym} 0 530 0 0 {name=l59 lab=n11}
C {lab_pin.sym} -20 500 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=R12 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 470 0 0 {name=l61 lab=n11}
C {lab_pin.sym} 200 530 0 0 {name=l62 lab=n12}
C {lab_pin.sym} 180 500 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=R13 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 0 0 {name=l64 lab=n12}
C {lab_pin.sym} 400 530 0 0 {name=l65 lab=n13}
C {lab_pin.sym} 380 500 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=R14 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 470 0 0 {name=l67 lab=n13}
C {lab_pin.sym} 600 530 0 0 {name=l68 lab=n14}
C {lab_pin.sym} 580 500 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=R15 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 470 0 0 {name=l70 lab=n14}
C {lab_pin.sym} 800 530 0 0 {name=l71 lab=n15}
C {lab_pin.sym} 780 500 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=R16 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 470 0 0 {name=l73 lab=n15}
C {lab_pin.sym} 1000 530 0 0 {name=l74 lab=n16}
C {lab_pin.sym} 980 500 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R17 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 0 {name=l76 lab=n16}
C {lab_pin.sym} 1200 530 0 0 {name=l77 lab=vcmi_ref}
C {lab_pin.sym} 1180 500 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 500 0 0 {name=R18 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 470 0 0 {name=l79 lab=vcmi_ref}
C {lab_pin.sym} 1400 530 0 0 {name=l80 lab=n18}
C {lab_pin.sym} 1380 500 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=R19 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 470 0 0 {name=l82 lab=n18}
C {lab_pin.sym} 1600 530 0 0 {name=l83 lab=n19}
C {lab_pin.sym} 1580 500 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 500 0 0 {name=R20 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 470 0 0 {name=l85 lab=n19}
C {lab_pin.sym} 1800 530 0 0 {name=l86 lab=n20}
C {lab_pin.sym} 1780 500 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R21 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 0 {name=l88 lab=n20}
C {lab_pin.sym} 0 670 0 0 {name=l89 lab=n21}
C {lab_pin.sym} -20 640 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 640 0 0 {name=R22 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 610 0 0 {name=l91 lab=n21}
C {lab_pin.sym} 200 670 0 0 {name=l92 lab=n22}
C {lab_pin.sym} 180 640 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 640 0 0 {name=R23 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 610 0 0 {name=l94 lab=n22}
C {lab_pin.sym} 400 670 0 0 {name=l95 lab=n23}
C {lab_pin.sym} 380 640 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 640 0 0 {name=R24 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 610 0 0 {name=l97 lab=n23}
C {lab_pin.sym} 600 670 0 0 {name=l98 lab=n24}
C {lab_pin.sym} 580 640 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 640 0 0 {name=R25 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 610 0 0 {name=l100 lab=n24}
C {lab_pin.sym} 800 670 0 0 {name=l101 lab=n25}
C {lab_pin.sym} 780 640 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 640 0 0 {name=R26 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 610 0 0 {name=l103 lab=n25}
C {lab_pin.sym} 1000 670 0 0 {name=l104 lab=n26}
C {lab_pin.sym} 980 640 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 640 0 0 {name=R27 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 610 0 0 {name=l106 lab=n26}
C {lab_pin.sym} 1200 670 0 0 {name=l107 lab=n27}
C {lab_pin.sym} 1180 640 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 640 0 0 {name=R28 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 610 0 0 {name=l109 lab=n27}
C {lab_pin.sym} 1400 670 0 0 {name=l110 lab=n28}
C {lab_pin.sym} 1380 640 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 640 0 0 {name=R29 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 610 0 0 {name=l112 lab=n28}
C {lab_pin.sym} 1600 670 0 0 {name=l113 lab=n29}
C {lab_pin.sym} 1580 640 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 640 0 0 {name=R30 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 610 0 0 {name=l115 lab=n29}
C {lab_pin.sym} 1800 670 0 0 {name=l116 lab=n30}
C {lab_pin.sym} 1780 640 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R31 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l118 lab=n30}
C {lab_pin.sym} 0 810 0 0 {name=l119 lab=n31}
C {lab_pin.sym} -20 780 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 780 0 0 {name=R32 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 750 0 0 {name=l121 lab=n31}
C {lab_pin.sym} 200 810 0 0 {name=l122 lab=n32}
C {lab_pin.sym} 180 780 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 780 0 0 {name=R33 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 750 0 0 {name=l124 lab=n32}
C {lab_pin.sym} 400 810 0 0 {name=l125 lab=n33}
C {lab_pin.sym} 380 780 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 780 0 0 {name=R34 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 750 0 0 {name=l127 lab=n33}
C {lab_pin.sym} 600 810 0 0 {name=l128 lab=n34}
C {lab_pin.sym} 580 780 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 780 0 0 {name=R35 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 750 0 0 {name=l130 lab=n34}
C {lab_pin.sym} 800 810 0 0 {name=l131 lab=n35}
C {lab_pin.sym} 780 780 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 780 0 0 {name=R36 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 750 0 0 {name=l133 lab=n35}
C {lab_pin.sym} 1000 810 0 0 {name=l134 lab=n36}
C {lab_pin.sym} 980 780 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 780 0 0 {name=R37 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 750 0 0 {name=l136 lab=n36}
C {lab_pin.sym} 1200 810 0 0 {name=l137 lab=n37}
C {lab_pin.sym} 1180 780 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 780 0 0 {name=R38 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 750 0 0 {name=l139 lab=n37}
C {lab_pin.sym} 1400 810 0 0 {name=l140 lab=n38}
C {lab_pin.sym} 1380 780 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 780 0 0 {name=R39 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 750 0 0 {name=l142 lab=n38}
C {lab_pin.sym} 1600 810 0 0 {name=l143 lab=n39}
C {lab_pin.sym} 1580 780 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 780 0 0 {name=R40 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 750 0 0 {name=l145 lab=n39}
C {lab_pin.sym} 1800 810 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1780 780 0 0 {name=l147 lab=vss}
T {vcmi_ref = 23/40 of vdda: 0.98 to 1.09 V, 2.6 uA} 0 920 0 0 0.2 0.2 {}
T {Buffer for vcmi_c} 0 1020 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=MIc1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l148 lab=mirror_c}
C {lab_pin.sym} -20 1160 0 0 {name=l149 lab=vcmi_c}
C {lab_pin.sym} 20 1190 0 0 {name=l150 lab=tail_c}
C {lab_pin.sym} 20 1160 0 0 {name=l151 lab=vss}
T {feedback side, low gm so that 1.8 pF compensates} 60 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1160 0 0 {name=MIc2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1130 0 0 {name=l152 lab=gate_c}
C {lab_pin.sym} 380 1160 0 0 {name=l153 lab=vcmi_ref}
C {lab_pin.sym} 420 1190 0 0 {name=l154 lab=tail_c}
C {lab_pin.sym} 420 1160 0 0 {name=l155 lab=vss}
T {reference side} 460 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=MLc1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l156 lab=vdda}
C {lab_pin.sym} -20 1360 0 0 {name=l157 lab=mirror_c}
C {lab_pin.sym} 20 1390 0 0 {name=l158 lab=mirror_c}
C {lab_pin.sym} 20 1360 0 0 {name=l159 lab=vdda}
T {mirror diode, L 1 for matching} 60 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1360 0 0 {name=MLc2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1330 0 0 {name=l160 lab=vdda}
C {lab_pin.sym} 380 1360 0 0 {name=l161 lab=mirror_c}
C {lab_pin.sym} 420 1390 0 0 {name=l162 lab=gate_c}
C {lab_pin.sym} 420 1360 0 0 {name=l163 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1260 0 0 {name=CDc model=cap_mim_m3_1 W=25 L=25 MF=3 spiceprefix=X}
C {lab_pin.sym} 800 1230 0 0 {name=l164 lab=vcmi_c}
C {lab_pin.sym} 800 1290 0 0 {name=l165 lab=vss}
T {3.75 pF, with the 4 pF in mdac_coarse it takes the reset switches' charge} 840 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MOc L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l300 lab=vdda}
C {lab_pin.sym} -20 1560 0 0 {name=l301 lab=gate_c}
C {lab_pin.sym} 20 1590 0 0 {name=l302 lab=vcmi_c}
C {lab_pin.sym} 20 1560 0 0 {name=l303 lab=vdda}
T {output, sources the reset switches' mean current of up to 20 uA} 60 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=MSc L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l304 lab=vcmi_c}
C {lab_pin.sym} 380 1560 0 0 {name=l305 lab=ibias}
C {lab_pin.sym} 420 1590 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 420 1560 0 0 {name=l307 lab=vss}
T {output sink, 40 uA, sets the second pole} 460 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1560 0 0 {name=CCc model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1530 0 0 {name=l308 lab=vcmi_c}
C {lab_pin.sym} 800 1590 0 0 {name=l309 lab=gate_c}
T {1.8 pF Miller, 64 deg or more with 8 pF of load} 840 1600 0 0 0.2 0.2 {}
T {Buffer for vcmi_f} 1300 1020 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1160 0 0 {name=MIf1 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1130 0 0 {name=l166 lab=mirror_f}
C {lab_pin.sym} 1280 1160 0 0 {name=l167 lab=vcmi_ref_f}
C {lab_pin.sym} 1320 1190 0 0 {name=l168 lab=tail_f}
C {lab_pin.sym} 1320 1160 0 0 {name=l169 lab=vss}
T {input pair in weak inversion, 0.3 mS sets 3 kohm out} 1360 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1160 0 0 {name=MIf2 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1130 0 0 {name=l170 lab=vcmi_f}
C {lab_pin.sym} 1680 1160 0 0 {name=l171 lab=vcmi_f}
C {lab_pin.sym} 1720 1190 0 0 {name=l172 lab=tail_f}
C {lab_pin.sym} 1720 1160 0 0 {name=l173 lab=vss}
T {unity-gain feedback side} 1760 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1360 0 0 {name=MLf1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1330 0 0 {name=l174 lab=vdda}
C {lab_pin.sym} 1280 1360 0 0 {name=l175 lab=mirror_f}
C {lab_pin.sym} 1320 1390 0 0 {name=l176 lab=mirror_f}
C {lab_pin.sym} 1320 1360 0 0 {name=l177 lab=vdda}
T {mirror diode, L 1 for matching} 1360 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1360 0 0 {name=MLf2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1330 0 0 {name=l178 lab=vdda}
C {lab_pin.sym} 1680 1360 0 0 {name=l179 lab=mirror_f}
C {lab_pin.sym} 1720 1390 0 0 {name=l180 lab=vcmi_f}
C {lab_pin.sym} 1720 1360 0 0 {name=l181 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1260 0 0 {name=CDf model=cap_mim_m3_1 W=25 L=25 MF=3 spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 0 {name=l182 lab=vcmi_f}
C {lab_pin.sym} 2100 1290 0 0 {name=l183 lab=vss}
T {3.75 pF, the same role} 2140 1300 0 0 0.2 0.2 {}
T {Replica level: the fine input device over its tail level} 1300 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1620 0 0 {name=MRf0 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1590 0 0 {name=l301 lab=replica_bias_f}
C {lab_pin.sym} 1280 1620 0 0 {name=l302 lab=ibias}
C {lab_pin.sym} 1320 1650 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1320 1620 0 0 {name=l304 lab=vss}
T {10 uA from the reference} 1360 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1620 0 0 {name=MRf1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1650 0 0 {name=l305 lab=replica_bias_f}
C {lab_pin.sym} 1680 1620 0 0 {name=l306 lab=replica_bias_f}
C {lab_pin.sym} 1720 1590 0 0 {name=l307 lab=vdda}
C {lab_pin.sym} 1720 1620 0 0 {name=l308 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1620 0 0 {name=MRf2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1650 0 0 {name=l309 lab=vcmi_ref_f}
C {lab_pin.sym} 2080 1620 0 0 {name=l310 lab=replica_bias_f}
C {lab_pin.sym} 2120 1590 0 0 {name=l311 lab=vdda}
C {lab_pin.sym} 2120 1620 0 0 {name=l312 lab=vdda}
T {10 uA into the replica} 2160 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1880 0 0 {name=MRf3 L=0.2 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1850 0 0 {name=l313 lab=vcmi_ref_f}
C {lab_pin.sym} 1280 1880 0 0 {name=l314 lab=vcmi_ref_f}
C {lab_pin.sym} 1320 1910 0 0 {name=l315 lab=replica_tail_f}
C {lab_pin.sym} 1320 1880 0 0 {name=l316 lab=vss}
T {M1 of ota_fine at its own density, so vcmi_f tracks its Vgs} 1360 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1880 0 0 {name=RRf W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1850 0 0 {name=l317 lab=replica_tail_f}
C {lab_pin.sym} 1700 1910 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 1680 1880 0 0 {name=l319 lab=vss}
T {tail level of ota_fine, 0.23 V at 10 uA} 1740 1920 0 0 0.2 0.2 {}
