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
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 -100 180 -80 180 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=pre dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=fb0 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=fb1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=fb2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=fb3 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=fb4 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=fb5 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=fb6 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=fb7 dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=rst dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=rst_b dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=steer dir=out}
B 5 97.5 37.5 102.5 42.5 {name=steer_b dir=out}
B 5 97.5 77.5 102.5 82.5 {name=lift dir=out}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
T {pre} -75 -166 0 0 0.2 0.2 {}
T {fb0} -75 -106 0 0 0.2 0.2 {}
T {fb1} -75 -66 0 0 0.2 0.2 {}
T {fb2} -75 -26 0 0 0.2 0.2 {}
T {fb3} -75 14 0 0 0.2 0.2 {}
T {fb4} -75 54 0 0 0.2 0.2 {}
T {fb5} -75 94 0 0 0.2 0.2 {}
T {fb6} -75 134 0 0 0.2 0.2 {}
T {fb7} -75 174 0 0 0.2 0.2 {}
T {rst} 75 -86 0 1 0.2 0.2 {}
T {rst_b} 75 -46 0 1 0.2 0.2 {}
T {steer} 75 -6 0 1 0.2 0.2 {}
T {steer_b} 75 34 0 1 0.2 0.2 {}
T {lift} 75 74 0 1 0.2 0.2 {}
T {vdd} 4 -196 0 0 0.2 0.2 {}
T {vss} 4 182 0 0 0.2 0.2 {}
T {@symname} 0 -140 0 0 0.25 0.25 {hcenter=true}
T {@name} -80 -236 0 0 0.25 0.25 {}
