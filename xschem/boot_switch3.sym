v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 80 -80 80 -80 -60 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in}
T {in} -75 -46 0 0 0.2 0.2 {}
L 7 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out1 dir=out}
T {out1} 75 -46 0 1 0.2 0.2 {}
L 7 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out2 dir=out}
T {out2} 75 -26 0 1 0.2 0.2 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=out3 dir=out}
T {out3} 75 -6 0 1 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=on dir=in}
T {on} -75 -26 0 0 0.2 0.2 {}
L 7 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
T {vdd} 75 14 0 1 0.2 0.2 {}
L 7 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {vss} 75 34 0 1 0.2 0.2 {}
