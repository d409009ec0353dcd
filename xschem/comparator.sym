v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 20 -80 20 -80 -120 {}
L 7 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inp dir=inout}
T {inp} -75 -106 0 0 0.2 0.2 {}
L 7 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inn dir=inout}
T {inn} -75 -86 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ra dir=inout}
T {ra} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rb dir=inout}
T {rb} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=phi1 dir=in}
T {phi1} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=strobe dir=in}
T {strobe} -75 -6 0 0 0.2 0.2 {}
L 7 100 -100 80 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=dp dir=out}
T {dp} 75 -106 0 1 0.2 0.2 {}
L 7 100 -80 80 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=dn dir=out}
T {dn} 75 -86 0 1 0.2 0.2 {}
L 7 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=q dir=out}
T {q} 75 -66 0 1 0.2 0.2 {}
L 7 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vdd dir=inout}
T {vdd} 75 -26 0 1 0.2 0.2 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
T {vss} 75 -6 0 1 0.2 0.2 {}
