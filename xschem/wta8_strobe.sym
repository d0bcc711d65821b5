v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 80 0 100 0 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=win0 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=win1 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=win2 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=win3 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=win4 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=win5 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=win6 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=win7 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=decided dir=out}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {win0} -75 -146 0 0 0.2 0.2 {}
T {win1} -75 -106 0 0 0.2 0.2 {}
T {win2} -75 -66 0 0 0.2 0.2 {}
T {win3} -75 -26 0 0 0.2 0.2 {}
T {win4} -75 14 0 0 0.2 0.2 {}
T {win5} -75 54 0 0 0.2 0.2 {}
T {win6} -75 94 0 0 0.2 0.2 {}
T {win7} -75 134 0 0 0.2 0.2 {}
T {decided} 75 -6 0 1 0.2 0.2 {}
T {vdd} 4 -176 0 0 0.2 0.2 {}
T {vss} 4 162 0 0 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} -80 -196 0 0 0.25 0.25 {}
