v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wta8_steer: current steering switches} 40 -560 0 0 0.5 0.5 {}
T {Both switches carry the same current at the same gate voltage, so iout keeps its level when
the current moves between them. What is left is their threshold mismatch, which shares charge
between iout and x at the start of integration. At L 1 that is 0.065% of 1 uA at tt in the offset
budget, against 0.176% at L 0.3, for about 20 fF more on each steering line.} 40 -520 0 0 0.3 0.3 {}
T {integrate} 260 -380 0 0 0.4 0.4 {}
T {steer away} 760 -380 0 0 0.4 0.4 {}
T {small: little charge injected on x} 440 -250 0 0 0.3 0.3 {}
T {as the integrate switch} 940 -250 0 0 0.3 0.3 {}
N 320 -260 320 -280 {lab=x}
N 320 -200 320 -140 {lab=iout}
N 320 -140 820 -140 {lab=iout}
N 820 -200 820 -140 {lab=iout}
N 320 -230 340 -230 {lab=vss}
N 820 -260 820 -280 {lab=vdd}
N 820 -230 840 -230 {lab=vss}
C {devices/ipin.sym} 60 -140 0 0 {name=p1 lab=iout}
C {devices/opin.sym} 1200 -280 0 0 {name=p2 lab=x}
C {devices/iopin.sym} 60 -420 0 0 {name=p3 lab=vdd}
C {devices/ipin.sym} 60 -200 0 0 {name=p4 lab=steer}
C {devices/ipin.sym} 60 -260 0 0 {name=p5 lab=steer_b}
C {devices/iopin.sym} 60 -60 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -230 0 0 {name=M1
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l1 lab=steer_b}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l2 lab=x}
C {devices/lab_pin.sym} 570 -140 0 1 {name=l3 lab=iout}
C {devices/lab_pin.sym} 340 -230 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -230 0 0 {name=M2
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -230 0 0 {name=l5 lab=steer}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l7 lab=vss}
