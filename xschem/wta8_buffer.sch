v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wta8_buffer: win output buffer} 40 -600 0 0 0.5 0.5 {}
T {Every pfet is drawn at L=0.18 or longer. At L=0.15 an ff pfet leaks about 0.2 uA/um at 125 C.} 40 -560 0 0 0.3 0.3 {}
T {minimum: fb is the latch node} 440 -320 0 0 0.3 0.3 {}
T {minimum: fb is the latch node} 440 -180 0 0 0.3 0.3 {}
T {taper about 2.5} 890 -320 0 0 0.3 0.3 {}
T {taper about 2.5} 890 -180 0 0 0.3 0.3 {}
T {pin 20 fF plus strobe input} 1340 -320 0 0 0.3 0.3 {}
T {pin 20 fF plus strobe input} 1340 -180 0 0 0.3 0.3 {}
N 280 -300 280 -160 {lab=fb}
N 320 -330 320 -350 {lab=vdd}
N 320 -300 340 -300 {lab=vdd}
N 320 -270 320 -190 {lab=fb_b}
N 320 -160 340 -160 {lab=vss}
N 320 -130 320 -110 {lab=vss}
N 730 -300 730 -160 {lab=fb_b}
N 770 -330 770 -350 {lab=vdd}
N 770 -300 790 -300 {lab=vdd}
N 770 -270 770 -190 {lab=win_b}
N 770 -160 790 -160 {lab=vss}
N 770 -130 770 -110 {lab=vss}
N 1180 -300 1180 -160 {lab=win_b}
N 1220 -330 1220 -350 {lab=vdd}
N 1220 -300 1240 -300 {lab=vdd}
N 1220 -270 1220 -190 {lab=win}
N 1220 -160 1240 -160 {lab=vss}
N 1220 -130 1220 -110 {lab=vss}
C {devices/ipin.sym} 60 -230 0 0 {name=p1 lab=fb}
C {devices/opin.sym} 1700 -230 0 0 {name=p2 lab=win}
C {devices/iopin.sym} 60 -460 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 60 -40 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M1
W=0.42
L=0.18
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l1 lab=fb}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l4 lab=fb_b}
C {devices/lab_pin.sym} 340 -160 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 -300 0 0 {name=M3
W=1
L=0.18
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 750 -160 0 0 {name=M4
W=0.64
L=0.15
nf=1
mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 730 -230 0 0 {name=l7 lab=fb_b}
C {devices/lab_pin.sym} 770 -350 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 790 -300 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 770 -230 0 1 {name=l10 lab=win_b}
C {devices/lab_pin.sym} 790 -160 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 770 -110 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M5
W=2
L=0.18
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=M6
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -230 0 0 {name=l13 lab=win_b}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l16 lab=win}
C {devices/lab_pin.sym} 1240 -160 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l18 lab=vss}
