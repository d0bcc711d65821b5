v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wta8_mirror: self-cascode nfet input mirror, 1:1} 40 -560 0 0 0.5 0.5 {}
T {The top devices are wide and run near weak inversion, so the bottom ones take most of the
overdrive and sit close to saturation. That keeps the output in saturation down to 0.35 V
even at the fast corner, where the overdrive reaches 0.34 V.} 40 -520 0 0 0.3 0.3 {}
T {input side} 160 -420 0 0 0.4 0.4 {}
T {output side} 660 -420 0 0 0.4 0.4 {}
T {wide: small share of the drop} 340 -320 0 0 0.3 0.3 {}
T {30 um2: gain sigma 0.8% at slow;
V_ov 0.26 V at tt} 340 -180 0 0 0.3 0.3 {}
T {L 1: output resistance;
wide: compliance} 840 -320 0 0 0.3 0.3 {}
T {as the input bottom device} 840 -180 0 0 0.3 0.3 {}
N 220 -330 220 -350 {lab=iin}
N 220 -270 220 -190 {lab=in_mid}
N 220 -300 240 -300 {lab=vss}
N 220 -130 220 -110 {lab=vss}
N 220 -160 240 -160 {lab=vss}
N 720 -330 720 -350 {lab=iout}
N 720 -270 720 -190 {lab=out_mid}
N 720 -300 740 -300 {lab=vss}
N 720 -130 720 -110 {lab=vss}
N 720 -160 740 -160 {lab=vss}
C {devices/ipin.sym} 60 -240 0 0 {name=p1 lab=iin}
C {devices/opin.sym} 1100 -240 0 0 {name=p2 lab=iout}
C {devices/iopin.sym} 60 -60 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M2
W=8
L=1
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l1 lab=iin}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l2 lab=iin}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l3 lab=in_mid}
C {devices/lab_pin.sym} 240 -300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=M1
W=2
L=15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l5 lab=iin}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 240 -160 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=M4
W=8
L=1
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l8 lab=iin}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l9 lab=iout}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l10 lab=out_mid}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -160 0 0 {name=M3
W=2
L=15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l12 lab=iin}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l14 lab=vss}
