v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 40 -80 40 -80 -120 {}
L 7 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inp dir=in}
T {inp} -75 -106 0 0 0.2 0.2 {}
L 7 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inn dir=in}
T {inn} -75 -86 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=outp dir=out}
T {outp} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=outn dir=out}
T {outn} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vcm dir=in}
T {vcm} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ib dir=inout}
T {ib} -75 -6 0 0 0.2 0.2 {}
L 7 100 -100 80 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=en dir=in}
T {en} 75 -106 0 1 0.2 0.2 {}
L 7 100 -80 80 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=enb dir=in}
T {enb} 75 -86 0 1 0.2 0.2 {}
L 7 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=run dir=in}
T {run} 75 -66 0 1 0.2 0.2 {}
L 7 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=runb dir=in}
T {runb} 75 -46 0 1 0.2 0.2 {}
L 7 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vdda dir=inout}
T {vdda} 75 -26 0 1 0.2 0.2 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
T {vss} 75 -6 0 1 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcmi_f dir=in}
T {vcmi_f} -75 14 0 0 0.2 0.2 {}
T {@symname} -40 50 0 0 0.25 0.25 {}
T {@name} 0 -140 0 0 0.25 0.25 {}
