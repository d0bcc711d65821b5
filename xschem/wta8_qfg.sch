v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wta8_qfg: quasi-floating-gate integrating inverter with capacitive latch} 40 -1900 0 0 0.5 0.5 {}
C {devices/ipin.sym} 40 -1500 0 0 {name=p1 lab=x}
C {devices/opin.sym} 2900 -1500 0 0 {name=p2 lab=fg}
C {devices/opin.sym} 2900 -880 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} 40 -1440 0 0 {name=p4 lab=lift}
C {devices/ipin.sym} 40 -500 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} 40 -440 0 0 {name=p6 lab=rst_b}
C {devices/ipin.sym} 40 -380 0 0 {name=p7 lab=vpre}
C {devices/iopin.sym} 40 -1780 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 40 400 0 0 {name=p9 lab=vss}

T {coupling capacitors, one 20 fF MIM unit} 240 -1680 0 0 0.4 0.4 {}
T {MF is the unit count. The kit symbol netlists it as MF and m, never as mult, so edit MF only.} 240 -1640 0 0 0.3 0.3 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1500 0 0 {name=C1
W=3
L=3
MF=74
model=cap_mim_m3_1
spiceprefix=X
}
N 300 -1530 300 -1550 {lab=x}
N 300 -1470 300 -1450 {lab=fg}
C {devices/lab_pin.sym} 300 -1550 0 1 {name=lc1t lab=x}
C {devices/lab_pin.sym} 300 -1450 0 1 {name=lc1b lab=fg}
T {74 units: C1 about 1.5 pF, x to fg.
x falls by (1 + C_fg/C1) times the fg ramp, so
this keeps the winner's iout near 0.57 V at the hot
crossing, clear of the mirror's compliance.} 440 -1540 0 0 0.3 0.3 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -1500 0 0 {name=C3
W=3
L=3
MF=9
model=cap_mim_m3_1
spiceprefix=X
}
N 900 -1530 900 -1550 {lab=vss}
N 900 -1470 900 -1450 {lab=fg}
C {devices/lab_pin.sym} 900 -1550 0 1 {name=lc3t lab=vss}
C {devices/lab_pin.sym} 900 -1450 0 1 {name=lc3b lab=fg}
T {9 units: C_eff about 0.37 pF with the x and
fg wiring, for about 420 ns at hot
fg on the bottom plate,
shared with C1, C2 and C_lift} 1040 -1540 0 0 0.3 0.3 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -1500 0 0 {name=C2
W=3
L=3
MF=4
model=cap_mim_m3_1
spiceprefix=X
}
N 1500 -1530 1500 -1550 {lab=fb}
N 1500 -1470 1500 -1450 {lab=fg}
C {devices/lab_pin.sym} 1500 -1550 0 1 {name=lc2t lab=fb}
C {devices/lab_pin.sym} 1500 -1450 0 1 {name=lc2b lab=fg}
T {4 units: C2 latch kick
under 0.45 V at fast} 1640 -1520 0 0 0.3 0.3 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -1500 0 0 {name=CL
W=3
L=3
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 2100 -1530 2100 -1550 {lab=lift}
N 2100 -1470 2100 -1450 {lab=fg}
C {devices/lab_pin.sym} 2100 -1550 0 1 {name=lclt lab=lift}
C {devices/lab_pin.sym} 2100 -1450 0 1 {name=lclb lab=fg}
T {1 unit: lift step of tens of mV} 2240 -1510 0 0 0.3 0.3 {}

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
C {devices/lab_pin.sym} 280 -1160 0 0 {name=lmp2g lab=cut}
C {devices/lab_pin.sym} 320 -1210 0 1 {name=lmp2s lab=vdd}
C {devices/lab_pin.sym} 320 -1110 0 1 {name=lmp2d lab=pullup}
C {devices/lab_pin.sym} 340 -1160 0 1 {name=lmp2b lab=vdd}
T {The upper half is off during precharge, when
MN holds out low anyway, and in a loser once
lift has risen. The winner's stays on, because
its out is a 1 fF node that would leak
and unlatch.} 440 -1190 0 0 0.3 0.3 {}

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
T {two L=2.25 in series: about 2.5 uA at tt,
no bias branch. out lags its static level by
C_out over its output conductance, which
scales with this current, so the pull-up
sets most of the dead time.} 440 -1050 0 0 0.3 0.3 {}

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

T {chain to fb} 840 -1300 0 0 0.4 0.4 {}
T {The first stage is current-starved, so it switches low (near 0.6 V at tt)
and never draws more than the starve current.} 840 -1260 0 0 0.3 0.3 {}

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

C {sky130_fd_pr/pfet_01v8.sym} 1500 -1020 0 0 {name=P2
W=1.26
L=0.15
nf=1
mult=1
ad=0.3654 as=0.3654 pd=3.10 ps=3.10
model=pfet_01v8
spiceprefix=X
}
N 1520 -1050 1520 -1070 {lab=vdd}
N 1520 -990 1520 -970 {lab=out_buf}
N 1520 -1020 1540 -1020 {lab=vdd}
C {devices/lab_pin.sym} 1480 -1020 0 0 {name=lp2g lab=out_b}
C {devices/lab_pin.sym} 1520 -1070 0 1 {name=lp2s lab=vdd}
C {devices/lab_pin.sym} 1520 -970 0 1 {name=lp2d lab=out_buf}
C {devices/lab_pin.sym} 1540 -1020 0 1 {name=lp2b lab=vdd}
T {3x pfet: fast rise
into the last stage} 1640 -1040 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 -880 0 0 {name=N2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 1520 -910 1520 -930 {lab=out_buf}
N 1520 -850 1520 -830 {lab=vss}
N 1520 -880 1540 -880 {lab=vss}
C {devices/lab_pin.sym} 1480 -880 0 0 {name=ln2g lab=out_b}
C {devices/lab_pin.sym} 1520 -930 0 1 {name=ln2d lab=out_buf}
C {devices/lab_pin.sym} 1520 -830 0 1 {name=ln2s lab=vss}
C {devices/lab_pin.sym} 1540 -880 0 1 {name=ln2b lab=vss}
T {small second stage,
only its rising edge is timed} 1640 -900 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 2100 -1020 0 0 {name=P3
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
model=pfet_01v8
spiceprefix=X
}
N 2120 -1050 2120 -1070 {lab=vdd}
N 2120 -990 2120 -970 {lab=fb}
N 2120 -1020 2140 -1020 {lab=vdd}
C {devices/lab_pin.sym} 2080 -1020 0 0 {name=lp3g lab=out_buf}
C {devices/lab_pin.sym} 2120 -1070 0 1 {name=lp3s lab=vdd}
C {devices/lab_pin.sym} 2120 -970 0 1 {name=lp3d lab=fb}
C {devices/lab_pin.sym} 2140 -1020 0 1 {name=lp3b lab=vdd}
T {fb rises only at reset} 2240 -1030 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -880 0 0 {name=N3
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=nfet_01v8
spiceprefix=X
}
N 2120 -910 2120 -930 {lab=fb}
N 2120 -850 2120 -830 {lab=vss}
N 2120 -880 2140 -880 {lab=vss}
C {devices/lab_pin.sym} 2080 -880 0 0 {name=ln3g lab=out_buf}
C {devices/lab_pin.sym} 2120 -930 0 1 {name=ln3d lab=fb}
C {devices/lab_pin.sym} 2120 -830 0 1 {name=ln3s lab=vss}
C {devices/lab_pin.sym} 2140 -880 0 1 {name=ln3b lab=vss}
T {pulls C2 and its 5 fF loads
down in about 100 ps} 2240 -900 0 0 0.3 0.3 {}

T {resets} 240 -720 0 0 0.4 0.4 {}
T {The fg reset pfet sits in its own well tied to vpre. With the well at vdd,
body effect leaves it in weak inversion at ss, -40 C and vpre 1.0 V, and fg
stalls about 0.1 V below vpre after 400 ns.} 240 -680 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=RP
W=6
L=0.18
nf=1
mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58
model=pfet_01v8
spiceprefix=X
}
N 320 -470 320 -490 {lab=vpre}
N 320 -410 320 -390 {lab=fg}
N 320 -440 340 -440 {lab=vpre}
C {devices/lab_pin.sym} 280 -440 0 0 {name=lrpg lab=rst_b}
C {devices/lab_pin.sym} 320 -490 0 1 {name=lrps lab=vpre}
C {devices/lab_pin.sym} 320 -390 0 1 {name=lrpd lab=fg}
C {devices/lab_pin.sym} 340 -440 0 1 {name=lrpb lab=vpre}
T {W=6: 1.6 pF to within 1 mV of vpre
in 400 ns at ss cold. L 0.18: at L 0.15
it leaks about 12 nA into a latched
winner's fg at hot.} 440 -460 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -440 0 0 {name=RN
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
model=nfet_01v8
spiceprefix=X
}
N 920 -470 920 -490 {lab=fg}
N 920 -410 920 -390 {lab=vpre}
N 920 -440 940 -440 {lab=vss}
C {devices/lab_pin.sym} 880 -440 0 0 {name=lrng lab=rst}
C {devices/lab_pin.sym} 920 -490 0 1 {name=lrnd lab=fg}
C {devices/lab_pin.sym} 920 -390 0 1 {name=lrns lab=vpre}
C {devices/lab_pin.sym} 940 -440 0 1 {name=lrnb lab=vss}
T {fg reset nfet:
carries the low side at fast} 1040 -460 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -440 0 0 {name=RX
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
model=pfet_01v8
spiceprefix=X
}
N 1520 -470 1520 -490 {lab=vdd}
N 1520 -410 1520 -390 {lab=x}
N 1520 -440 1540 -440 {lab=vdd}
C {devices/lab_pin.sym} 1480 -440 0 0 {name=lrxg lab=rst_b}
C {devices/lab_pin.sym} 1520 -490 0 1 {name=lrxs lab=vdd}
C {devices/lab_pin.sym} 1520 -390 0 1 {name=lrxd lab=x}
C {devices/lab_pin.sym} 1540 -440 0 1 {name=lrxb lab=vdd}
T {x reset pfet. L 0.5: at L 0.15 it
leaks tens of nA into x at ff, 125 C.
W 1 still brings x back to vdd
within the precharge at slow.} 1640 -460 0 0 0.3 0.3 {}

T {pseudo-resistor} 2040 -720 0 0 0.4 0.4 {}
T {The pseudo-resistor keeps its gate at vpre, so it stays off while fg ramps
down and only leaks fg back toward vpre over microseconds.} 2040 -680 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 2100 -440 0 0 {name=PR
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
N 2120 -470 2120 -490 {lab=vpre}
N 2120 -410 2120 -390 {lab=fg}
N 2120 -440 2140 -440 {lab=vdd}
C {devices/lab_pin.sym} 2080 -440 0 0 {name=lprg lab=vpre}
C {devices/lab_pin.sym} 2120 -490 0 1 {name=lprs lab=vpre}
C {devices/lab_pin.sym} 2120 -390 0 1 {name=lprd lab=fg}
C {devices/lab_pin.sym} 2140 -440 0 1 {name=lprb lab=vdd}
T {minimum size, leakage only} 2240 -450 0 0 0.3 0.3 {}

T {pull-up cut = rst or (lift and fb)} 240 -300 0 0 0.4 0.4 {}
T {minimum sizes: only cut's edges at the window start and after the decision are timed} 240 -260 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=CP2
W=0.42
L=0.18
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
N 320 -190 320 -210 {lab=vdd}
N 320 -130 320 -50 {lab=cut_mid}
N 320 -160 340 -160 {lab=vdd}
C {devices/lab_pin.sym} 280 -160 0 0 {name=lcp2g lab=lift}
C {devices/lab_pin.sym} 320 -210 0 1 {name=lcp2s lab=vdd}
C {devices/lab_pin.sym} 320 -90 0 1 {name=lcp2d lab=cut_mid}
C {devices/lab_pin.sym} 340 -160 0 1 {name=lcp2b lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 300 -20 0 0 {name=CP1
W=0.42
L=0.18
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
N 320 10 320 90 {lab=cut_b}
N 320 -20 340 -20 {lab=vdd}
C {devices/lab_pin.sym} 280 -20 0 0 {name=lcp1g lab=rst}
C {devices/lab_pin.sym} 320 50 0 1 {name=lcp1d lab=cut_b}
C {devices/lab_pin.sym} 340 -20 0 1 {name=lcp1b lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=CN1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 320 150 320 170 {lab=vss}
N 320 120 340 120 {lab=vss}
C {devices/lab_pin.sym} 280 120 0 0 {name=lcn1g lab=rst}
C {devices/lab_pin.sym} 320 170 0 1 {name=lcn1s lab=vss}
C {devices/lab_pin.sym} 340 120 0 1 {name=lcn1b lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=CP3
W=0.42
L=0.18
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
N 920 -190 920 -210 {lab=vdd}
N 920 -130 920 -110 {lab=cut_mid}
N 920 -160 940 -160 {lab=vdd}
C {devices/lab_pin.sym} 880 -160 0 0 {name=lcp3g lab=fb}
C {devices/lab_pin.sym} 920 -210 0 1 {name=lcp3s lab=vdd}
C {devices/lab_pin.sym} 920 -110 0 1 {name=lcp3d lab=cut_mid}
C {devices/lab_pin.sym} 940 -160 0 1 {name=lcp3b lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=CN2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 90 920 70 {lab=cut_b}
N 920 150 920 230 {lab=cut_stack}
N 920 120 940 120 {lab=vss}
C {devices/lab_pin.sym} 880 120 0 0 {name=lcn2g lab=lift}
C {devices/lab_pin.sym} 920 70 0 1 {name=lcn2d lab=cut_b}
C {devices/lab_pin.sym} 920 190 0 1 {name=lcn2s lab=cut_stack}
C {devices/lab_pin.sym} 940 120 0 1 {name=lcn2b lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=CN3
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 290 920 310 {lab=vss}
N 920 260 940 260 {lab=vss}
C {devices/lab_pin.sym} 880 260 0 0 {name=lcn3g lab=fb}
C {devices/lab_pin.sym} 920 310 0 1 {name=lcn3s lab=vss}
C {devices/lab_pin.sym} 940 260 0 1 {name=lcn3b lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -20 0 0 {name=CP4
W=0.42
L=0.18
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
N 1520 -50 1520 -70 {lab=vdd}
N 1520 10 1520 90 {lab=cut}
N 1520 -20 1540 -20 {lab=vdd}
C {devices/lab_pin.sym} 1480 -20 0 0 {name=lcp4g lab=cut_b}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=lcp4s lab=vdd}
C {devices/lab_pin.sym} 1520 50 0 1 {name=lcp4d lab=cut}
C {devices/lab_pin.sym} 1540 -20 0 1 {name=lcp4b lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1500 120 0 0 {name=CN4
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 1520 150 1520 170 {lab=vss}
N 1520 120 1540 120 {lab=vss}
C {devices/lab_pin.sym} 1480 120 0 0 {name=lcn4g lab=cut_b}
C {devices/lab_pin.sym} 1520 170 0 1 {name=lcn4s lab=vss}
C {devices/lab_pin.sym} 1540 120 0 1 {name=lcn4b lab=vss}
