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
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=x dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=fg dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=fb dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=lift dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=rst dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=rst_b dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vpre dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {x} -75 -86 0 0 0.2 0.2 {}
T {fg} 75 -46 0 1 0.2 0.2 {}
T {fb} 75 -6 0 1 0.2 0.2 {}
T {lift} -75 -46 0 0 0.2 0.2 {}
T {rst} -75 -6 0 0 0.2 0.2 {}
T {rst_b} -75 34 0 0 0.2 0.2 {}
T {vpre} -75 74 0 0 0.2 0.2 {}
T {vdd} 4 -116 0 0 0.2 0.2 {}
T {vss} 4 102 0 0 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} -80 -156 0 0 0.25 0.25 {}
