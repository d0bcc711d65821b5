v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wta8_bias: reference branch for the eight trickle gates} 40 -1420 0 0 0.5 0.5 {}
T {The branch is a long nfet with its gate at vdd into a pfet diode, so it has no loop and needs
no start-up. The nfet is in triode, which keeps the trickle's rise from 1.62 to 1.98 V near 1.5x.} 40 -1360 0 0 0.3 0.3 {}
C {devices/opin.sym} 1400 -1030 0 0 {name=p1 lab=tbias}
C {devices/iopin.sym} 60 -1240 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} 60 -80 0 0 {name=p3 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 300 -1100 0 0 {name=D
W=12
L=4
nf=1
mult=1
ad=3.48 as=3.48 pd=24.58 ps=24.58
model=pfet_01v8
spiceprefix=X
}
N 320 -1130 320 -1150 {lab=vdd}
N 320 -1070 320 -930 {lab=tbias}
N 320 -1100 340 -1100 {lab=vdd}
C {devices/lab_pin.sym} 280 -1100 0 0 {name=ldg lab=tbias}
C {devices/lab_pin.sym} 320 -1150 0 1 {name=lds lab=vdd}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=ldd lab=tbias}
C {devices/lab_pin.sym} 340 -1100 0 1 {name=ldb lab=vdd}
T {pfet diode, W/L 3 against the trickle's 1/16} 440 -1120 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -1100 0 0 {name=DC
W=8
L=8
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -1100 0 0 {name=ldcg lab=tbias}
C {devices/lab_pin.sym} 920 -1130 0 1 {name=ldcs lab=vdd}
C {devices/lab_pin.sym} 920 -1070 0 1 {name=ldcd lab=vdd}
N 920 -1100 940 -1100 {lab=vdd}
C {devices/lab_pin.sym} 940 -1100 0 1 {name=ldcb lab=vdd}
T {decoupling to vdd: about 0.4 pF of gate beside the 1 pF
of trickle gates, so the trickle's V_SG holds through supply steps} 1040 -1120 0 0 0.3 0.3 {}

T {114 um of nfet: about 0.45 uA at tt. L 19 each,
the longest length that converges at ss, -40 C.} 440 -580 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 -900 0 0 {name=L1
W=0.42
L=19
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 320 -870 320 -790 {lab=stack1}
N 320 -900 340 -900 {lab=vss}
C {devices/lab_pin.sym} 280 -900 0 0 {name=ll1g lab=vdd}
C {devices/lab_pin.sym} 320 -830 0 1 {name=ll1s lab=stack1}
C {devices/lab_pin.sym} 340 -900 0 1 {name=ll1b lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 -760 0 0 {name=L2
W=0.42
L=19
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 320 -730 320 -650 {lab=stack2}
N 320 -760 340 -760 {lab=vss}
C {devices/lab_pin.sym} 280 -760 0 0 {name=ll2g lab=vdd}
C {devices/lab_pin.sym} 320 -690 0 1 {name=ll2s lab=stack2}
C {devices/lab_pin.sym} 340 -760 0 1 {name=ll2b lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 -620 0 0 {name=L3
W=0.42
L=19
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 320 -590 320 -510 {lab=stack3}
N 320 -620 340 -620 {lab=vss}
C {devices/lab_pin.sym} 280 -620 0 0 {name=ll3g lab=vdd}
C {devices/lab_pin.sym} 320 -550 0 1 {name=ll3s lab=stack3}
C {devices/lab_pin.sym} 340 -620 0 1 {name=ll3b lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 -480 0 0 {name=L4
W=0.42
L=19
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 320 -450 320 -370 {lab=stack4}
N 320 -480 340 -480 {lab=vss}
C {devices/lab_pin.sym} 280 -480 0 0 {name=ll4g lab=vdd}
C {devices/lab_pin.sym} 320 -410 0 1 {name=ll4s lab=stack4}
C {devices/lab_pin.sym} 340 -480 0 1 {name=ll4b lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=L5
W=0.42
L=19
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 320 -310 320 -230 {lab=stack5}
N 320 -340 340 -340 {lab=vss}
C {devices/lab_pin.sym} 280 -340 0 0 {name=ll5g lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=ll5s lab=stack5}
C {devices/lab_pin.sym} 340 -340 0 1 {name=ll5b lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=L6
W=0.42
L=19
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 320 -170 320 -150 {lab=vss}
N 320 -200 340 -200 {lab=vss}
C {devices/lab_pin.sym} 280 -200 0 0 {name=ll6g lab=vdd}
C {devices/lab_pin.sym} 320 -150 0 1 {name=ll6s lab=vss}
C {devices/lab_pin.sym} 340 -200 0 1 {name=ll6b lab=vss}

