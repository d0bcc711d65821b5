v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wta8_trip: trip inverter F with its pull-up and the starved first chain stage} 40 -1500 0 0 0.5 0.5 {}
T {The benches' V_trip probe: the trip devices of wta8_qfg, drawn by the same lines of the layout script.} 40 -1440 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -880 0 0 {name=p1 lab=fg}
C {devices/opin.sym} 1400 -1020 0 0 {name=p2 lab=out}
C {devices/opin.sym} 1400 -900 0 0 {name=p3 lab=out_b}
C {devices/ipin.sym} 40 -1160 0 0 {name=p4 lab=rst}
C {devices/iopin.sym} 40 -1300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -760 0 0 {name=p6 lab=vss}

T {trip inverter} 240 -1300 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -1160 0 0 {name=MP2
W=0.42
L=2.25
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
N 320 -1190 320 -1210 {lab=vdd}
N 320 -1130 320 -1110 {lab=pullup}
N 320 -1160 340 -1160 {lab=vdd}
C {devices/lab_pin.sym} 280 -1160 0 0 {name=lmp2g lab=rst}
C {devices/lab_pin.sym} 320 -1210 0 1 {name=lmp2s lab=vdd}
C {devices/lab_pin.sym} 320 -1110 0 1 {name=lmp2d lab=pullup}
C {devices/lab_pin.sym} 340 -1160 0 1 {name=lmp2b lab=vdd}
T {The upper half takes its gate from the port rst, which a
channel drives from its pull-up cut and the probe holds low,
as a channel's cut is during its ramp.} 440 -1190 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -1020 0 0 {name=MP1
W=0.42
L=2.25
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
N 320 -1050 320 -1070 {lab=pullup}
N 320 -990 320 -970 {lab=out}
N 320 -1020 340 -1020 {lab=vdd}
C {devices/lab_pin.sym} 280 -1020 0 0 {name=lmp1g lab=vss}
C {devices/lab_pin.sym} 320 -1070 0 1 {name=lmp1s lab=pullup}
C {devices/lab_pin.sym} 320 -970 0 1 {name=lmp1d lab=out}
C {devices/lab_pin.sym} 340 -1020 0 1 {name=lmp1b lab=vdd}
T {two L=2.25 in series: about 2.5 uA at tt, no bias branch.
out lags its static level by C_out over its conductance,
which scales with this current, so it sets most of the dead time.} 440 -1050 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 -880 0 0 {name=MN
W=2
L=1
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=nfet_01v8
spiceprefix=X
}
N 320 -910 320 -930 {lab=out}
N 320 -850 320 -830 {lab=vss}
N 320 -880 340 -880 {lab=vss}
C {devices/lab_pin.sym} 280 -880 0 0 {name=lmng lab=fg}
C {devices/lab_pin.sym} 320 -930 0 1 {name=lmnd lab=out}
C {devices/lab_pin.sym} 320 -830 0 1 {name=lmns lab=vss}
C {devices/lab_pin.sym} 340 -880 0 1 {name=lmnb lab=vss}
T {W/L 2 puts trip near 0.6 V, short L
keeps triode Miller on out near 3 fF} 440 -900 0 0 0.3 0.3 {}


C {sky130_fd_pr/pfet_01v8.sym} 900 -1160 0 0 {name=PS
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
N 920 -1190 920 -1210 {lab=vdd}
N 920 -1130 920 -1110 {lab=starve}
N 920 -1160 940 -1160 {lab=vdd}
C {devices/lab_pin.sym} 880 -1160 0 0 {name=lpsg lab=vss}
C {devices/lab_pin.sym} 920 -1210 0 1 {name=lpss lab=vdd}
C {devices/lab_pin.sym} 920 -1110 0 1 {name=lpsd lab=starve}
C {devices/lab_pin.sym} 940 -1160 0 1 {name=lpsb lab=vdd}
T {first chain stage, current-starved so it switches low} 840 -1300 0 0 0.4 0.4 {}
T {long: starve current
about 1.4 uA at tt} 1040 -1180 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -1020 0 0 {name=P1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
N 920 -1050 920 -1070 {lab=starve}
N 920 -990 920 -970 {lab=out_b}
N 920 -1020 940 -1020 {lab=vdd}
C {devices/lab_pin.sym} 880 -1020 0 0 {name=lp1g lab=out}
C {devices/lab_pin.sym} 920 -1070 0 1 {name=lp1s lab=starve}
C {devices/lab_pin.sym} 920 -970 0 1 {name=lp1d lab=out_b}
C {devices/lab_pin.sym} 940 -1020 0 1 {name=lp1b lab=vdd}
T {minimum pfet, light load on out} 1040 -1030 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -880 0 0 {name=N1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -910 920 -930 {lab=out_b}
N 920 -850 920 -830 {lab=vss}
N 920 -880 940 -880 {lab=vss}
C {devices/lab_pin.sym} 880 -880 0 0 {name=ln1g lab=out}
C {devices/lab_pin.sym} 920 -930 0 1 {name=ln1d lab=out_b}
C {devices/lab_pin.sym} 920 -830 0 1 {name=ln1s lab=vss}
C {devices/lab_pin.sym} 940 -880 0 1 {name=ln1b lab=vss}
T {minimum nfet, light load on out} 1040 -890 0 0 0.3 0.3 {}
