v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wta8_strobe: decision strobe} 40 -1640 0 0 0.5 0.5 {}
T {Every pfet is drawn at L=0.18 or longer. At L=0.15 an ff pfet leaks about 0.2 uA/um at 125 C.} 40 -1600 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -1300 0 0 {name=p1 lab=win0}
C {devices/ipin.sym} 40 -1240 0 0 {name=p2 lab=win1}
C {devices/ipin.sym} 40 -1180 0 0 {name=p3 lab=win2}
C {devices/ipin.sym} 40 -1120 0 0 {name=p4 lab=win3}
C {devices/ipin.sym} 40 -620 0 0 {name=p5 lab=win4}
C {devices/ipin.sym} 40 -560 0 0 {name=p6 lab=win5}
C {devices/ipin.sym} 40 -500 0 0 {name=p7 lab=win6}
C {devices/ipin.sym} 40 -440 0 0 {name=p8 lab=win7}
C {devices/opin.sym} 2700 -330 0 0 {name=p9 lab=decided}
C {devices/iopin.sym} 40 -1520 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 40 -60 0 0 {name=p11 lab=vss}

T {no win among 0 to 3} 240 -1440 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -1300 0 0 {name=M8
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
model=pfet_01v8
spiceprefix=X
}
N 320 -1330 320 -1350 {lab=vdd}
N 320 -1270 320 -1250 {lab=stack_low3}
N 320 -1300 340 -1300 {lab=vdd}
C {devices/lab_pin.sym} 280 -1300 0 0 {name=l8g lab=win3}
C {devices/lab_pin.sym} 320 -1350 0 1 {name=l8s lab=vdd}
C {devices/lab_pin.sym} 320 -1250 0 1 {name=l8d lab=stack_low3}
C {devices/lab_pin.sym} 340 -1300 0 1 {name=l8b lab=vdd}
T {four in series,
rises only at precharge} 440 -1320 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -1160 0 0 {name=M7
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
model=pfet_01v8
spiceprefix=X
}
N 320 -1190 320 -1210 {lab=stack_low3}
N 320 -1130 320 -1110 {lab=stack_low2}
N 320 -1160 340 -1160 {lab=vdd}
C {devices/lab_pin.sym} 280 -1160 0 0 {name=l7g lab=win2}
C {devices/lab_pin.sym} 320 -1210 0 1 {name=l7s lab=stack_low3}
C {devices/lab_pin.sym} 320 -1110 0 1 {name=l7d lab=stack_low2}
C {devices/lab_pin.sym} 340 -1160 0 1 {name=l7b lab=vdd}
T {four in series,
rises only at precharge} 440 -1180 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -1020 0 0 {name=M6
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
model=pfet_01v8
spiceprefix=X
}
N 320 -1050 320 -1070 {lab=stack_low2}
N 320 -990 320 -970 {lab=stack_low1}
N 320 -1020 340 -1020 {lab=vdd}
C {devices/lab_pin.sym} 280 -1020 0 0 {name=l6g lab=win1}
C {devices/lab_pin.sym} 320 -1070 0 1 {name=l6s lab=stack_low2}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l6d lab=stack_low1}
C {devices/lab_pin.sym} 340 -1020 0 1 {name=l6b lab=vdd}
T {four in series,
rises only at precharge} 440 -1040 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -880 0 0 {name=M5
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
model=pfet_01v8
spiceprefix=X
}
N 320 -910 320 -930 {lab=stack_low1}
N 320 -850 320 -830 {lab=none_low}
N 320 -880 340 -880 {lab=vdd}
C {devices/lab_pin.sym} 280 -880 0 0 {name=l5g lab=win0}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l5s lab=stack_low1}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l5d lab=none_low}
C {devices/lab_pin.sym} 340 -880 0 1 {name=l5b lab=vdd}
T {four in series,
rises only at precharge} 440 -900 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -1300 0 0 {name=M1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -1330 920 -1350 {lab=none_low}
N 920 -1270 920 -1250 {lab=vss}
N 920 -1300 940 -1300 {lab=vss}
C {devices/lab_pin.sym} 880 -1300 0 0 {name=l1g lab=win0}
C {devices/lab_pin.sym} 920 -1350 0 1 {name=l1d lab=none_low}
C {devices/lab_pin.sym} 920 -1250 0 1 {name=l1s lab=vss}
C {devices/lab_pin.sym} 940 -1300 0 1 {name=l1b lab=vss}
T {minimum: fast fall,
light win load} 1040 -1320 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -1160 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -1190 920 -1210 {lab=none_low}
N 920 -1130 920 -1110 {lab=vss}
N 920 -1160 940 -1160 {lab=vss}
C {devices/lab_pin.sym} 880 -1160 0 0 {name=l2g lab=win1}
C {devices/lab_pin.sym} 920 -1210 0 1 {name=l2d lab=none_low}
C {devices/lab_pin.sym} 920 -1110 0 1 {name=l2s lab=vss}
C {devices/lab_pin.sym} 940 -1160 0 1 {name=l2b lab=vss}
T {minimum: fast fall,
light win load} 1040 -1180 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -1020 0 0 {name=M3
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -1050 920 -1070 {lab=none_low}
N 920 -990 920 -970 {lab=vss}
N 920 -1020 940 -1020 {lab=vss}
C {devices/lab_pin.sym} 880 -1020 0 0 {name=l3g lab=win2}
C {devices/lab_pin.sym} 920 -1070 0 1 {name=l3d lab=none_low}
C {devices/lab_pin.sym} 920 -970 0 1 {name=l3s lab=vss}
C {devices/lab_pin.sym} 940 -1020 0 1 {name=l3b lab=vss}
T {minimum: fast fall,
light win load} 1040 -1040 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -880 0 0 {name=M4
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -910 920 -930 {lab=none_low}
N 920 -850 920 -830 {lab=vss}
N 920 -880 940 -880 {lab=vss}
C {devices/lab_pin.sym} 880 -880 0 0 {name=l4g lab=win3}
C {devices/lab_pin.sym} 920 -930 0 1 {name=l4d lab=none_low}
C {devices/lab_pin.sym} 920 -830 0 1 {name=l4s lab=vss}
C {devices/lab_pin.sym} 940 -880 0 1 {name=l4b lab=vss}
T {minimum: fast fall,
light win load} 1040 -900 0 0 0.3 0.3 {}

T {no win among 4 to 7} 240 -760 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -620 0 0 {name=M16
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
model=pfet_01v8
spiceprefix=X
}
N 320 -650 320 -670 {lab=vdd}
N 320 -590 320 -570 {lab=stack_high3}
N 320 -620 340 -620 {lab=vdd}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l16g lab=win7}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l16s lab=vdd}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l16d lab=stack_high3}
C {devices/lab_pin.sym} 340 -620 0 1 {name=l16b lab=vdd}
T {four in series,
rises only at precharge} 440 -640 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=M15
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
model=pfet_01v8
spiceprefix=X
}
N 320 -510 320 -530 {lab=stack_high3}
N 320 -450 320 -430 {lab=stack_high2}
N 320 -480 340 -480 {lab=vdd}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l15g lab=win6}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l15s lab=stack_high3}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l15d lab=stack_high2}
C {devices/lab_pin.sym} 340 -480 0 1 {name=l15b lab=vdd}
T {four in series,
rises only at precharge} 440 -500 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=M14
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
model=pfet_01v8
spiceprefix=X
}
N 320 -370 320 -390 {lab=stack_high2}
N 320 -310 320 -290 {lab=stack_high1}
N 320 -340 340 -340 {lab=vdd}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l14g lab=win5}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l14s lab=stack_high2}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l14d lab=stack_high1}
C {devices/lab_pin.sym} 340 -340 0 1 {name=l14b lab=vdd}
T {four in series,
rises only at precharge} 440 -360 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M13
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
model=pfet_01v8
spiceprefix=X
}
N 320 -230 320 -250 {lab=stack_high1}
N 320 -170 320 -150 {lab=none_high}
N 320 -200 340 -200 {lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l13g lab=win4}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l13s lab=stack_high1}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l13d lab=none_high}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l13b lab=vdd}
T {four in series,
rises only at precharge} 440 -220 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -620 0 0 {name=M9
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -650 920 -670 {lab=none_high}
N 920 -590 920 -570 {lab=vss}
N 920 -620 940 -620 {lab=vss}
C {devices/lab_pin.sym} 880 -620 0 0 {name=l9g lab=win4}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l9d lab=none_high}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l9s lab=vss}
C {devices/lab_pin.sym} 940 -620 0 1 {name=l9b lab=vss}
T {minimum: fast fall,
light win load} 1040 -640 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -480 0 0 {name=M10
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -510 920 -530 {lab=none_high}
N 920 -450 920 -430 {lab=vss}
N 920 -480 940 -480 {lab=vss}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l10g lab=win5}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l10d lab=none_high}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l10s lab=vss}
C {devices/lab_pin.sym} 940 -480 0 1 {name=l10b lab=vss}
T {minimum: fast fall,
light win load} 1040 -500 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -340 0 0 {name=M11
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -370 920 -390 {lab=none_high}
N 920 -310 920 -290 {lab=vss}
N 920 -340 940 -340 {lab=vss}
C {devices/lab_pin.sym} 880 -340 0 0 {name=l11g lab=win6}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l11d lab=none_high}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l11s lab=vss}
C {devices/lab_pin.sym} 940 -340 0 1 {name=l11b lab=vss}
T {minimum: fast fall,
light win load} 1040 -360 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M12
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -230 920 -250 {lab=none_high}
N 920 -170 920 -150 {lab=vss}
N 920 -200 940 -200 {lab=vss}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l12g lab=win7}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l12d lab=none_high}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l12s lab=vss}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l12b lab=vss}
T {minimum: fast fall,
light win load} 1040 -220 0 0 0.3 0.3 {}

T {any win} 1440 -1440 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -1300 0 0 {name=M17
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
model=pfet_01v8
spiceprefix=X
}
N 1520 -1330 1520 -1350 {lab=vdd}
N 1520 -1270 1520 -1250 {lab=any}
N 1520 -1300 1540 -1300 {lab=vdd}
C {devices/lab_pin.sym} 1480 -1300 0 0 {name=l17g lab=none_low}
C {devices/lab_pin.sym} 1520 -1350 0 1 {name=l17s lab=vdd}
C {devices/lab_pin.sym} 1520 -1250 0 1 {name=l17d lab=any}
C {devices/lab_pin.sym} 1540 -1300 0 1 {name=l17b lab=vdd}
T {drives one delay stage} 1640 -1310 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -1160 0 0 {name=M18
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
model=pfet_01v8
spiceprefix=X
}
N 1520 -1190 1520 -1210 {lab=vdd}
N 1520 -1130 1520 -1110 {lab=any}
N 1520 -1160 1540 -1160 {lab=vdd}
C {devices/lab_pin.sym} 1480 -1160 0 0 {name=l18g lab=none_high}
C {devices/lab_pin.sym} 1520 -1210 0 1 {name=l18s lab=vdd}
C {devices/lab_pin.sym} 1520 -1110 0 1 {name=l18d lab=any}
C {devices/lab_pin.sym} 1540 -1160 0 1 {name=l18b lab=vdd}
T {drives one delay stage} 1640 -1170 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -1300 0 0 {name=M19
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
model=nfet_01v8
spiceprefix=X
}
N 2120 -1330 2120 -1350 {lab=any}
N 2120 -1270 2120 -1250 {lab=any_stack}
N 2120 -1300 2140 -1300 {lab=vss}
C {devices/lab_pin.sym} 2080 -1300 0 0 {name=l19g lab=none_low}
C {devices/lab_pin.sym} 2120 -1350 0 1 {name=l19d lab=any}
C {devices/lab_pin.sym} 2120 -1250 0 1 {name=l19s lab=any_stack}
C {devices/lab_pin.sym} 2140 -1300 0 1 {name=l19b lab=vss}
T {two in series} 2240 -1310 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -1160 0 0 {name=M20
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
model=nfet_01v8
spiceprefix=X
}
N 2120 -1190 2120 -1210 {lab=any_stack}
N 2120 -1130 2120 -1110 {lab=vss}
N 2120 -1160 2140 -1160 {lab=vss}
C {devices/lab_pin.sym} 2080 -1160 0 0 {name=l20g lab=none_high}
C {devices/lab_pin.sym} 2120 -1210 0 1 {name=l20d lab=any_stack}
C {devices/lab_pin.sym} 2120 -1110 0 1 {name=l20s lab=vss}
C {devices/lab_pin.sym} 2140 -1160 0 1 {name=l20b lab=vss}
T {two in series} 2240 -1170 0 0 0.3 0.3 {}

T {setup delay} 1440 -1020 0 0 0.4 0.4 {}
T {The controller registers the raw win bits on this edge, so the long-channel pair sets their setup margin.} 1440 -980 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -880 0 0 {name=M21
W=0.42
L=2
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
N 1520 -910 1520 -930 {lab=vdd}
N 1520 -850 1520 -830 {lab=delay1}
N 1520 -880 1540 -880 {lab=vdd}
C {devices/lab_pin.sym} 1480 -880 0 0 {name=l21g lab=any}
C {devices/lab_pin.sym} 1520 -930 0 1 {name=l21s lab=vdd}
C {devices/lab_pin.sym} 1520 -830 0 1 {name=l21d lab=delay1}
C {devices/lab_pin.sym} 1540 -880 0 1 {name=l21b lab=vdd}
T {long L: shorter than the nfet,
weak pfet at ss cold} 1640 -900 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 -740 0 0 {name=M22
W=0.42
L=4
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 1520 -770 1520 -790 {lab=delay1}
N 1520 -710 1520 -690 {lab=vss}
N 1520 -740 1540 -740 {lab=vss}
C {devices/lab_pin.sym} 1480 -740 0 0 {name=l22g lab=any}
C {devices/lab_pin.sym} 1520 -790 0 1 {name=l22d lab=delay1}
C {devices/lab_pin.sym} 1520 -690 0 1 {name=l22s lab=vss}
C {devices/lab_pin.sym} 1540 -740 0 1 {name=l22b lab=vss}
T {long L: about 2 ns a stage at tt} 1640 -750 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 2100 -880 0 0 {name=M23
W=0.42
L=2
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
N 2120 -910 2120 -930 {lab=vdd}
N 2120 -850 2120 -830 {lab=delay2}
N 2120 -880 2140 -880 {lab=vdd}
C {devices/lab_pin.sym} 2080 -880 0 0 {name=l23g lab=delay1}
C {devices/lab_pin.sym} 2120 -930 0 1 {name=l23s lab=vdd}
C {devices/lab_pin.sym} 2120 -830 0 1 {name=l23d lab=delay2}
C {devices/lab_pin.sym} 2140 -880 0 1 {name=l23b lab=vdd}
T {long L: shorter than the nfet,
weak pfet at ss cold} 2240 -900 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -740 0 0 {name=M24
W=0.42
L=4
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 2120 -770 2120 -790 {lab=delay2}
N 2120 -710 2120 -690 {lab=vss}
N 2120 -740 2140 -740 {lab=vss}
C {devices/lab_pin.sym} 2080 -740 0 0 {name=l24g lab=delay1}
C {devices/lab_pin.sym} 2120 -790 0 1 {name=l24d lab=delay2}
C {devices/lab_pin.sym} 2120 -690 0 1 {name=l24s lab=vss}
C {devices/lab_pin.sym} 2140 -740 0 1 {name=l24b lab=vss}
T {long L: about 2 ns a stage at tt} 2240 -750 0 0 0.3 0.3 {}

T {output, edge restored} 1440 -540 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=M25
W=0.42
L=0.18
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
N 1520 -430 1520 -450 {lab=vdd}
N 1520 -370 1520 -350 {lab=decided_b}
N 1520 -400 1540 -400 {lab=vdd}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l25g lab=delay2}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l25s lab=vdd}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l25d lab=decided_b}
C {devices/lab_pin.sym} 1540 -400 0 1 {name=l25b lab=vdd}
T {minimum: sharpens the slow ramp} 1640 -410 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 -260 0 0 {name=M26
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 1520 -290 1520 -310 {lab=decided_b}
N 1520 -230 1520 -210 {lab=vss}
N 1520 -260 1540 -260 {lab=vss}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=l26g lab=delay2}
C {devices/lab_pin.sym} 1520 -310 0 1 {name=l26d lab=decided_b}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l26s lab=vss}
C {devices/lab_pin.sym} 1540 -260 0 1 {name=l26b lab=vss}
T {minimum: sharpens the slow ramp} 1640 -270 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=M27
W=1.26
L=0.18
nf=1
mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
model=pfet_01v8
spiceprefix=X
}
N 2120 -430 2120 -450 {lab=vdd}
N 2120 -370 2120 -350 {lab=decided}
N 2120 -400 2140 -400 {lab=vdd}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l27g lab=decided_b}
C {devices/lab_pin.sym} 2120 -450 0 1 {name=l27s lab=vdd}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l27d lab=decided}
C {devices/lab_pin.sym} 2140 -400 0 1 {name=l27b lab=vdd}
T {10 fF clock load} 2240 -410 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -260 0 0 {name=M28
W=0.64
L=0.15
nf=1
mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
model=nfet_01v8
spiceprefix=X
}
N 2120 -290 2120 -310 {lab=decided}
N 2120 -230 2120 -210 {lab=vss}
N 2120 -260 2140 -260 {lab=vss}
C {devices/lab_pin.sym} 2080 -260 0 0 {name=l28g lab=decided_b}
C {devices/lab_pin.sym} 2120 -310 0 1 {name=l28d lab=decided}
C {devices/lab_pin.sym} 2120 -210 0 1 {name=l28s lab=vss}
C {devices/lab_pin.sym} 2140 -260 0 1 {name=l28b lab=vss}
T {10 fF clock load} 2240 -270 0 0 0.3 0.3 {}
