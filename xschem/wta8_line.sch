v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wta8_line: input line buffer and trickle} 40 -660 0 0 0.5 0.5 {}
C {devices/ipin.sym} 60 -240 0 0 {name=p1 lab=iin}
C {devices/opin.sym} 1400 -110 0 0 {name=p2 lab=g}
C {devices/ipin.sym} 60 -360 0 0 {name=p3 lab=tbias}
C {devices/iopin.sym} 60 -560 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 60 -20 0 0 {name=p5 lab=vss}

T {trickle from vdd into the pin} 240 -500 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -360 0 0 {name=T
W=1
L=16
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
model=pfet_01v8
spiceprefix=X
}
N 320 -390 320 -410 {lab=vdd}
N 320 -330 320 -310 {lab=iin}
N 320 -360 340 -360 {lab=vdd}
C {devices/lab_pin.sym} 280 -360 0 0 {name=ltg lab=tbias}
C {devices/lab_pin.sym} 320 -410 0 1 {name=lts lab=vdd}
C {devices/lab_pin.sym} 320 -310 0 1 {name=ltd lab=iin}
C {devices/lab_pin.sym} 340 -360 0 1 {name=ltb lab=vdd}
T {keeps the buffer conducting at zero input;
about 21 nA at hot, 31 nA at fast.
16 um2: trickle mismatch far under 0.3% of 1 uA} 440 -400 0 0 0.3 0.3 {}

T {common-gate buffer, gate at vss} 240 -260 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -140 0 0 {name=B
W=8
L=0.5
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
model=pfet_01v8
spiceprefix=X
}
N 320 -170 320 -190 {lab=iin}
N 320 -110 320 -90 {lab=g}
N 320 -140 340 -140 {lab=vdd}
C {devices/lab_pin.sym} 280 -140 0 0 {name=lbg lab=vss}
C {devices/lab_pin.sym} 320 -190 0 1 {name=lbs lab=iin}
C {devices/lab_pin.sym} 320 -90 0 1 {name=lbd lab=g}
C {devices/lab_pin.sym} 340 -140 0 1 {name=lbb lab=vdd}
T {The pin then sits one V_SG above vss and moves only with the buffer's own V_SG, so the
summing line need not swing to the mirror's V_GS. W 8 keeps V_SD at 1 uA above 0.1 V at hot;
at 2 uA there it enters triode (about 60 mV), which the pin's headroom at slow requires.} 440 -200 0 0 0.3 0.3 {}

