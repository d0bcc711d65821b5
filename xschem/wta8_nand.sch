v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wta8_nand: inhibition NAND with steering and reset drivers} 40 -2400 0 0 0.5 0.5 {}
T {Every pfet is drawn at L=0.18 or longer. At L=0.15 an ff pfet leaks about 0.2 uA/um at 125 C.} 40 -2360 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -380 0 0 {name=p1 lab=pre}
C {devices/ipin.sym} 40 -1960 0 0 {name=p2 lab=fb0}
C {devices/ipin.sym} 40 -1900 0 0 {name=p3 lab=fb1}
C {devices/ipin.sym} 40 -1840 0 0 {name=p4 lab=fb2}
C {devices/ipin.sym} 40 -1780 0 0 {name=p5 lab=fb3}
C {devices/ipin.sym} 40 -1240 0 0 {name=p6 lab=fb4}
C {devices/ipin.sym} 40 -1180 0 0 {name=p7 lab=fb5}
C {devices/ipin.sym} 40 -1120 0 0 {name=p8 lab=fb6}
C {devices/ipin.sym} 40 -1060 0 0 {name=p9 lab=fb7}
C {devices/opin.sym} 3900 -520 0 0 {name=p10 lab=rst}
C {devices/opin.sym} 3900 -460 0 0 {name=p11 lab=rst_b}
C {devices/opin.sym} 3900 -1240 0 0 {name=p12 lab=steer}
C {devices/opin.sym} 3900 -1180 0 0 {name=p13 lab=steer_b}
C {devices/opin.sym} 3900 -1960 0 0 {name=p14 lab=lift}
C {devices/iopin.sym} 40 -2240 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} 40 -100 0 0 {name=p16 lab=vss}

T {channels 0 to 3 fired} 240 -2100 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -1960 0 0 {name=M1
W=2
L=0.18
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=pfet_01v8
spiceprefix=X
}
N 320 -1990 320 -2010 {lab=vdd}
N 320 -1930 320 -1910 {lab=fired_low}
N 320 -1960 340 -1960 {lab=vdd}
C {devices/lab_pin.sym} 280 -1960 0 0 {name=l1g lab=fb0}
C {devices/lab_pin.sym} 320 -2010 0 1 {name=l1s lab=vdd}
C {devices/lab_pin.sym} 320 -1910 0 1 {name=l1d lab=fired_low}
C {devices/lab_pin.sym} 340 -1960 0 1 {name=l1b lab=vdd}
T {W 2: fired carries about 40 fF
of wiring, and fb already 140 fF} 440 -1970 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -1820 0 0 {name=M2
W=2
L=0.18
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=pfet_01v8
spiceprefix=X
}
N 320 -1850 320 -1870 {lab=vdd}
N 320 -1790 320 -1770 {lab=fired_low}
N 320 -1820 340 -1820 {lab=vdd}
C {devices/lab_pin.sym} 280 -1820 0 0 {name=l2g lab=fb1}
C {devices/lab_pin.sym} 320 -1870 0 1 {name=l2s lab=vdd}
C {devices/lab_pin.sym} 320 -1770 0 1 {name=l2d lab=fired_low}
C {devices/lab_pin.sym} 340 -1820 0 1 {name=l2b lab=vdd}
T {W 2: fired carries about 40 fF
of wiring, and fb already 140 fF} 440 -1830 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -1680 0 0 {name=M3
W=2
L=0.18
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=pfet_01v8
spiceprefix=X
}
N 320 -1710 320 -1730 {lab=vdd}
N 320 -1650 320 -1630 {lab=fired_low}
N 320 -1680 340 -1680 {lab=vdd}
C {devices/lab_pin.sym} 280 -1680 0 0 {name=l3g lab=fb2}
C {devices/lab_pin.sym} 320 -1730 0 1 {name=l3s lab=vdd}
C {devices/lab_pin.sym} 320 -1630 0 1 {name=l3d lab=fired_low}
C {devices/lab_pin.sym} 340 -1680 0 1 {name=l3b lab=vdd}
T {W 2: fired carries about 40 fF
of wiring, and fb already 140 fF} 440 -1690 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -1540 0 0 {name=M4
W=2
L=0.18
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=pfet_01v8
spiceprefix=X
}
N 320 -1570 320 -1590 {lab=vdd}
N 320 -1510 320 -1490 {lab=fired_low}
N 320 -1540 340 -1540 {lab=vdd}
C {devices/lab_pin.sym} 280 -1540 0 0 {name=l4g lab=fb3}
C {devices/lab_pin.sym} 320 -1590 0 1 {name=l4s lab=vdd}
C {devices/lab_pin.sym} 320 -1490 0 1 {name=l4d lab=fired_low}
C {devices/lab_pin.sym} 340 -1540 0 1 {name=l4b lab=vdd}
T {W 2: fired carries about 40 fF
of wiring, and fb already 140 fF} 440 -1550 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -1960 0 0 {name=M5
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -1990 920 -2010 {lab=fired_low}
N 920 -1930 920 -1910 {lab=stack_low1}
N 920 -1960 940 -1960 {lab=vss}
C {devices/lab_pin.sym} 880 -1960 0 0 {name=l5g lab=fb0}
C {devices/lab_pin.sym} 920 -2010 0 1 {name=l5d lab=fired_low}
C {devices/lab_pin.sym} 920 -1910 0 1 {name=l5s lab=stack_low1}
C {devices/lab_pin.sym} 940 -1960 0 1 {name=l5b lab=vss}
T {minimum: fb load,
slow edge only at precharge} 1040 -1980 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -1820 0 0 {name=M6
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -1850 920 -1870 {lab=stack_low1}
N 920 -1790 920 -1770 {lab=stack_low2}
N 920 -1820 940 -1820 {lab=vss}
C {devices/lab_pin.sym} 880 -1820 0 0 {name=l6g lab=fb1}
C {devices/lab_pin.sym} 920 -1870 0 1 {name=l6d lab=stack_low1}
C {devices/lab_pin.sym} 920 -1770 0 1 {name=l6s lab=stack_low2}
C {devices/lab_pin.sym} 940 -1820 0 1 {name=l6b lab=vss}
T {minimum: fb load,
slow edge only at precharge} 1040 -1840 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -1680 0 0 {name=M7
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -1710 920 -1730 {lab=stack_low2}
N 920 -1650 920 -1630 {lab=stack_low3}
N 920 -1680 940 -1680 {lab=vss}
C {devices/lab_pin.sym} 880 -1680 0 0 {name=l7g lab=fb2}
C {devices/lab_pin.sym} 920 -1730 0 1 {name=l7d lab=stack_low2}
C {devices/lab_pin.sym} 920 -1630 0 1 {name=l7s lab=stack_low3}
C {devices/lab_pin.sym} 940 -1680 0 1 {name=l7b lab=vss}
T {minimum: fb load,
slow edge only at precharge} 1040 -1700 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -1540 0 0 {name=M8
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -1570 920 -1590 {lab=stack_low3}
N 920 -1510 920 -1490 {lab=vss}
N 920 -1540 940 -1540 {lab=vss}
C {devices/lab_pin.sym} 880 -1540 0 0 {name=l8g lab=fb3}
C {devices/lab_pin.sym} 920 -1590 0 1 {name=l8d lab=stack_low3}
C {devices/lab_pin.sym} 920 -1490 0 1 {name=l8s lab=vss}
C {devices/lab_pin.sym} 940 -1540 0 1 {name=l8b lab=vss}
T {minimum: fb load,
slow edge only at precharge} 1040 -1560 0 0 0.3 0.3 {}

T {channels 4 to 7 fired} 240 -1380 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -1240 0 0 {name=M9
W=2
L=0.18
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=pfet_01v8
spiceprefix=X
}
N 320 -1270 320 -1290 {lab=vdd}
N 320 -1210 320 -1190 {lab=fired_high}
N 320 -1240 340 -1240 {lab=vdd}
C {devices/lab_pin.sym} 280 -1240 0 0 {name=l9g lab=fb4}
C {devices/lab_pin.sym} 320 -1290 0 1 {name=l9s lab=vdd}
C {devices/lab_pin.sym} 320 -1190 0 1 {name=l9d lab=fired_high}
C {devices/lab_pin.sym} 340 -1240 0 1 {name=l9b lab=vdd}
T {W 2: fired carries about 40 fF
of wiring, and fb already 140 fF} 440 -1250 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -1100 0 0 {name=M10
W=2
L=0.18
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=pfet_01v8
spiceprefix=X
}
N 320 -1130 320 -1150 {lab=vdd}
N 320 -1070 320 -1050 {lab=fired_high}
N 320 -1100 340 -1100 {lab=vdd}
C {devices/lab_pin.sym} 280 -1100 0 0 {name=l10g lab=fb5}
C {devices/lab_pin.sym} 320 -1150 0 1 {name=l10s lab=vdd}
C {devices/lab_pin.sym} 320 -1050 0 1 {name=l10d lab=fired_high}
C {devices/lab_pin.sym} 340 -1100 0 1 {name=l10b lab=vdd}
T {W 2: fired carries about 40 fF
of wiring, and fb already 140 fF} 440 -1110 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -960 0 0 {name=M11
W=2
L=0.18
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=pfet_01v8
spiceprefix=X
}
N 320 -990 320 -1010 {lab=vdd}
N 320 -930 320 -910 {lab=fired_high}
N 320 -960 340 -960 {lab=vdd}
C {devices/lab_pin.sym} 280 -960 0 0 {name=l11g lab=fb6}
C {devices/lab_pin.sym} 320 -1010 0 1 {name=l11s lab=vdd}
C {devices/lab_pin.sym} 320 -910 0 1 {name=l11d lab=fired_high}
C {devices/lab_pin.sym} 340 -960 0 1 {name=l11b lab=vdd}
T {W 2: fired carries about 40 fF
of wiring, and fb already 140 fF} 440 -970 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -820 0 0 {name=M12
W=2
L=0.18
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=pfet_01v8
spiceprefix=X
}
N 320 -850 320 -870 {lab=vdd}
N 320 -790 320 -770 {lab=fired_high}
N 320 -820 340 -820 {lab=vdd}
C {devices/lab_pin.sym} 280 -820 0 0 {name=l12g lab=fb7}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l12s lab=vdd}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l12d lab=fired_high}
C {devices/lab_pin.sym} 340 -820 0 1 {name=l12b lab=vdd}
T {W 2: fired carries about 40 fF
of wiring, and fb already 140 fF} 440 -830 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -1240 0 0 {name=M13
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -1270 920 -1290 {lab=fired_high}
N 920 -1210 920 -1190 {lab=stack_high1}
N 920 -1240 940 -1240 {lab=vss}
C {devices/lab_pin.sym} 880 -1240 0 0 {name=l13g lab=fb4}
C {devices/lab_pin.sym} 920 -1290 0 1 {name=l13d lab=fired_high}
C {devices/lab_pin.sym} 920 -1190 0 1 {name=l13s lab=stack_high1}
C {devices/lab_pin.sym} 940 -1240 0 1 {name=l13b lab=vss}
T {minimum: fb load,
slow edge only at precharge} 1040 -1260 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -1100 0 0 {name=M14
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -1130 920 -1150 {lab=stack_high1}
N 920 -1070 920 -1050 {lab=stack_high2}
N 920 -1100 940 -1100 {lab=vss}
C {devices/lab_pin.sym} 880 -1100 0 0 {name=l14g lab=fb5}
C {devices/lab_pin.sym} 920 -1150 0 1 {name=l14d lab=stack_high1}
C {devices/lab_pin.sym} 920 -1050 0 1 {name=l14s lab=stack_high2}
C {devices/lab_pin.sym} 940 -1100 0 1 {name=l14b lab=vss}
T {minimum: fb load,
slow edge only at precharge} 1040 -1120 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -960 0 0 {name=M15
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -990 920 -1010 {lab=stack_high2}
N 920 -930 920 -910 {lab=stack_high3}
N 920 -960 940 -960 {lab=vss}
C {devices/lab_pin.sym} 880 -960 0 0 {name=l15g lab=fb6}
C {devices/lab_pin.sym} 920 -1010 0 1 {name=l15d lab=stack_high2}
C {devices/lab_pin.sym} 920 -910 0 1 {name=l15s lab=stack_high3}
C {devices/lab_pin.sym} 940 -960 0 1 {name=l15b lab=vss}
T {minimum: fb load,
slow edge only at precharge} 1040 -980 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -820 0 0 {name=M16
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 920 -850 920 -870 {lab=stack_high3}
N 920 -790 920 -770 {lab=vss}
N 920 -820 940 -820 {lab=vss}
C {devices/lab_pin.sym} 880 -820 0 0 {name=l16g lab=fb7}
C {devices/lab_pin.sym} 920 -870 0 1 {name=l16d lab=stack_high3}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l16s lab=vss}
C {devices/lab_pin.sym} 940 -820 0 1 {name=l16b lab=vss}
T {minimum: fb load,
slow edge only at precharge} 1040 -840 0 0 0.3 0.3 {}

T {no winner yet} 1440 -2100 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -1960 0 0 {name=M20
W=1
L=0.18
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
model=pfet_01v8
spiceprefix=X
}
N 1520 -1990 1520 -2010 {lab=vdd}
N 1520 -1930 1520 -1910 {lab=nor_mid}
N 1520 -1960 1540 -1960 {lab=vdd}
C {devices/lab_pin.sym} 1480 -1960 0 0 {name=l20g lab=fired_high}
C {devices/lab_pin.sym} 1520 -2010 0 1 {name=l20s lab=vdd}
C {devices/lab_pin.sym} 1520 -1910 0 1 {name=l20d lab=nor_mid}
C {devices/lab_pin.sym} 1540 -1960 0 1 {name=l20b lab=vdd}
T {rises only at precharge,
keeps fired nets light} 1640 -1980 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -1820 0 0 {name=M19
W=1
L=0.18
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
model=pfet_01v8
spiceprefix=X
}
N 1520 -1850 1520 -1870 {lab=nor_mid}
N 1520 -1790 1520 -1770 {lab=waiting}
N 1520 -1820 1540 -1820 {lab=vdd}
C {devices/lab_pin.sym} 1480 -1820 0 0 {name=l19g lab=fired_low}
C {devices/lab_pin.sym} 1520 -1870 0 1 {name=l19s lab=nor_mid}
C {devices/lab_pin.sym} 1520 -1770 0 1 {name=l19d lab=waiting}
C {devices/lab_pin.sym} 1540 -1820 0 1 {name=l19b lab=vdd}
T {rises only at precharge,
keeps fired nets light} 1640 -1840 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -1960 0 0 {name=M17
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=nfet_01v8
spiceprefix=X
}
N 2120 -1990 2120 -2010 {lab=waiting}
N 2120 -1930 2120 -1910 {lab=vss}
N 2120 -1960 2140 -1960 {lab=vss}
C {devices/lab_pin.sym} 2080 -1960 0 0 {name=l17g lab=fired_low}
C {devices/lab_pin.sym} 2120 -2010 0 1 {name=l17d lab=waiting}
C {devices/lab_pin.sym} 2120 -1910 0 1 {name=l17s lab=vss}
C {devices/lab_pin.sym} 2140 -1960 0 1 {name=l17b lab=vss}
T {fast fall on the first fired
channel, about 30 fF of wiring} 2240 -1980 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -1820 0 0 {name=M18
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=nfet_01v8
spiceprefix=X
}
N 2120 -1850 2120 -1870 {lab=waiting}
N 2120 -1790 2120 -1770 {lab=vss}
N 2120 -1820 2140 -1820 {lab=vss}
C {devices/lab_pin.sym} 2080 -1820 0 0 {name=l18g lab=fired_high}
C {devices/lab_pin.sym} 2120 -1870 0 1 {name=l18d lab=waiting}
C {devices/lab_pin.sym} 2120 -1770 0 1 {name=l18s lab=vss}
C {devices/lab_pin.sym} 2140 -1820 0 1 {name=l18b lab=vss}
T {fast fall on the first fired
channel, about 30 fF of wiring} 2240 -1840 0 0 0.3 0.3 {}

T {lift driver} 2640 -2100 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 2700 -1960 0 0 {name=M21
W=4
L=0.18
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
model=pfet_01v8
spiceprefix=X
}
N 2720 -1990 2720 -2010 {lab=vdd}
N 2720 -1930 2720 -1910 {lab=lift}
N 2720 -1960 2740 -1960 {lab=vdd}
C {devices/lab_pin.sym} 2680 -1960 0 0 {name=l21g lab=waiting}
C {devices/lab_pin.sym} 2720 -2010 0 1 {name=l21s lab=vdd}
C {devices/lab_pin.sym} 2720 -1910 0 1 {name=l21d lab=lift}
C {devices/lab_pin.sym} 2740 -1960 0 1 {name=l21b lab=vdd}
T {180 fF of MIM: sharp rising kick} 2840 -1970 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 3300 -1960 0 0 {name=M22
W=1.5
L=0.15
nf=1
mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
model=nfet_01v8
spiceprefix=X
}
N 3320 -1990 3320 -2010 {lab=lift}
N 3320 -1930 3320 -1910 {lab=vss}
N 3320 -1960 3340 -1960 {lab=vss}
C {devices/lab_pin.sym} 3280 -1960 0 0 {name=l22g lab=waiting}
C {devices/lab_pin.sym} 3320 -2010 0 1 {name=l22d lab=lift}
C {devices/lab_pin.sym} 3320 -1910 0 1 {name=l22s lab=vss}
C {devices/lab_pin.sym} 3340 -1960 0 1 {name=l22b lab=vss}
T {falls only at precharge} 3440 -1970 0 0 0.3 0.3 {}

T {steer = pre or lift} 1440 -1420 0 0 0.4 0.4 {}
T {waiting sits at the foot of the stack, so its rise at precharge shares no charge with steer.} 1440 -1380 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -1240 0 0 {name=M33
W=2
L=0.18
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=pfet_01v8
spiceprefix=X
}
N 1520 -1270 1520 -1290 {lab=vdd}
N 1520 -1210 1520 -1190 {lab=steer}
N 1520 -1240 1540 -1240 {lab=vdd}
C {devices/lab_pin.sym} 1480 -1240 0 0 {name=l33g lab=pre_b}
C {devices/lab_pin.sym} 1520 -1290 0 1 {name=l33s lab=vdd}
C {devices/lab_pin.sym} 1520 -1190 0 1 {name=l33d lab=steer}
C {devices/lab_pin.sym} 1540 -1240 0 1 {name=l33b lab=vdd}
T {fast at precharge start} 1640 -1250 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -1100 0 0 {name=M34
W=2
L=0.18
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=pfet_01v8
spiceprefix=X
}
N 1520 -1130 1520 -1150 {lab=vdd}
N 1520 -1070 1520 -1050 {lab=steer}
N 1520 -1100 1540 -1100 {lab=vdd}
C {devices/lab_pin.sym} 1480 -1100 0 0 {name=l34g lab=pre_late_b}
C {devices/lab_pin.sym} 1520 -1150 0 1 {name=l34s lab=vdd}
C {devices/lab_pin.sym} 1520 -1050 0 1 {name=l34d lab=steer}
C {devices/lab_pin.sym} 1540 -1100 0 1 {name=l34b lab=vdd}
T {as M33} 1640 -1110 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -960 0 0 {name=M35
W=6
L=0.18
nf=1
mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58
model=pfet_01v8
spiceprefix=X
}
N 1520 -990 1520 -1010 {lab=vdd}
N 1520 -930 1520 -910 {lab=steer}
N 1520 -960 1540 -960 {lab=vdd}
C {devices/lab_pin.sym} 1480 -960 0 0 {name=l35g lab=waiting}
C {devices/lab_pin.sym} 1520 -1010 0 1 {name=l35s lab=vdd}
C {devices/lab_pin.sym} 1520 -910 0 1 {name=l35d lab=steer}
C {devices/lab_pin.sym} 1540 -960 0 1 {name=l35b lab=vdd}
T {critical rise after a fired channel:
140 fF of line and eight switch gates} 1640 -980 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -1240 0 0 {name=M36
W=3
L=0.15
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
model=nfet_01v8
spiceprefix=X
}
N 2120 -1270 2120 -1290 {lab=steer}
N 2120 -1210 2120 -1190 {lab=steer_stack1}
N 2120 -1240 2140 -1240 {lab=vss}
C {devices/lab_pin.sym} 2080 -1240 0 0 {name=l36g lab=pre_b}
C {devices/lab_pin.sym} 2120 -1290 0 1 {name=l36d lab=steer}
C {devices/lab_pin.sym} 2120 -1190 0 1 {name=l36s lab=steer_stack1}
C {devices/lab_pin.sym} 2140 -1240 0 1 {name=l36b lab=vss}
T {three in series, falls only at release,
which it delays behind the resets} 2240 -1260 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -1100 0 0 {name=M37
W=3
L=0.15
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
model=nfet_01v8
spiceprefix=X
}
N 2120 -1130 2120 -1150 {lab=steer_stack1}
N 2120 -1070 2120 -1050 {lab=steer_stack2}
N 2120 -1100 2140 -1100 {lab=vss}
C {devices/lab_pin.sym} 2080 -1100 0 0 {name=l37g lab=pre_late_b}
C {devices/lab_pin.sym} 2120 -1150 0 1 {name=l37d lab=steer_stack1}
C {devices/lab_pin.sym} 2120 -1050 0 1 {name=l37s lab=steer_stack2}
C {devices/lab_pin.sym} 2140 -1100 0 1 {name=l37b lab=vss}
T {three in series, falls only at release,
which it delays behind the resets} 2240 -1120 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -960 0 0 {name=M38
W=3
L=0.15
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
model=nfet_01v8
spiceprefix=X
}
N 2120 -990 2120 -1010 {lab=steer_stack2}
N 2120 -930 2120 -910 {lab=vss}
N 2120 -960 2140 -960 {lab=vss}
C {devices/lab_pin.sym} 2080 -960 0 0 {name=l38g lab=waiting}
C {devices/lab_pin.sym} 2120 -1010 0 1 {name=l38d lab=steer_stack2}
C {devices/lab_pin.sym} 2120 -910 0 1 {name=l38s lab=vss}
C {devices/lab_pin.sym} 2140 -960 0 1 {name=l38b lab=vss}
T {three in series, falls only at release,
which it delays behind the resets} 2240 -980 0 0 0.3 0.3 {}

T {steer_b driver} 2640 -1420 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 2700 -1240 0 0 {name=M39
W=4
L=0.18
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
model=pfet_01v8
spiceprefix=X
}
N 2720 -1270 2720 -1290 {lab=vdd}
N 2720 -1210 2720 -1190 {lab=steer_b}
N 2720 -1240 2740 -1240 {lab=vdd}
C {devices/lab_pin.sym} 2680 -1240 0 0 {name=l39g lab=steer}
C {devices/lab_pin.sym} 2720 -1290 0 1 {name=l39s lab=vdd}
C {devices/lab_pin.sym} 2720 -1190 0 1 {name=l39d lab=steer_b}
C {devices/lab_pin.sym} 2740 -1240 0 1 {name=l39b lab=vdd}
T {starts the integration at release:
140 fF of line and eight switch gates} 2840 -1250 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 3300 -1240 0 0 {name=M40
W=6
L=0.15
nf=1
mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58
model=nfet_01v8
spiceprefix=X
}
N 3320 -1270 3320 -1290 {lab=steer_b}
N 3320 -1210 3320 -1190 {lab=vss}
N 3320 -1240 3340 -1240 {lab=vss}
C {devices/lab_pin.sym} 3280 -1240 0 0 {name=l40g lab=steer}
C {devices/lab_pin.sym} 3320 -1290 0 1 {name=l40d lab=steer_b}
C {devices/lab_pin.sym} 3320 -1190 0 1 {name=l40s lab=vss}
C {devices/lab_pin.sym} 3340 -1240 0 1 {name=l40b lab=vss}
T {critical fall after a fired channel:
140 fF of line and eight switch gates} 3440 -1260 0 0 0.3 0.3 {}

T {precharge input and reset drivers} 240 -660 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -520 0 0 {name=M23
W=3
L=0.18
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
model=pfet_01v8
spiceprefix=X
}
N 320 -550 320 -570 {lab=vdd}
N 320 -490 320 -470 {lab=rst_b}
N 320 -520 340 -520 {lab=vdd}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l23g lab=pre}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l23s lab=vdd}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l23d lab=rst_b}
C {devices/lab_pin.sym} 340 -520 0 1 {name=l23b lab=vdd}
T {68 fF: opens the
pfet resets first} 440 -540 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -520 0 0 {name=M24
W=1.5
L=0.15
nf=1
mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
model=nfet_01v8
spiceprefix=X
}
N 920 -550 920 -570 {lab=rst_b}
N 920 -490 920 -470 {lab=vss}
N 920 -520 940 -520 {lab=vss}
C {devices/lab_pin.sym} 880 -520 0 0 {name=l24g lab=pre}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l24d lab=rst_b}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l24s lab=vss}
C {devices/lab_pin.sym} 940 -520 0 1 {name=l24b lab=vss}
T {68 fF at precharge start} 1040 -530 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=M25
W=1.26
L=0.18
nf=1
mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
model=pfet_01v8
spiceprefix=X
}
N 320 -410 320 -430 {lab=vdd}
N 320 -350 320 -330 {lab=pre_b}
N 320 -380 340 -380 {lab=vdd}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l25g lab=pre}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l25s lab=vdd}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l25d lab=pre_b}
C {devices/lab_pin.sym} 340 -380 0 1 {name=l25b lab=vdd}
T {drives rst driver,
delay and steer gate} 440 -400 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -380 0 0 {name=M26
W=0.64
L=0.15
nf=1
mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
model=nfet_01v8
spiceprefix=X
}
N 920 -410 920 -430 {lab=pre_b}
N 920 -350 920 -330 {lab=vss}
N 920 -380 940 -380 {lab=vss}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l26g lab=pre}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l26d lab=pre_b}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l26s lab=vss}
C {devices/lab_pin.sym} 940 -380 0 1 {name=l26b lab=vss}
T {drives rst driver,
delay and steer gate} 1040 -400 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=M27
W=2
L=0.18
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=pfet_01v8
spiceprefix=X
}
N 320 -270 320 -290 {lab=vdd}
N 320 -210 320 -190 {lab=rst}
N 320 -240 340 -240 {lab=vdd}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l27g lab=pre_b}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l27s lab=vdd}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l27d lab=rst}
C {devices/lab_pin.sym} 340 -240 0 1 {name=l27b lab=vdd}
T {44 fF at precharge start} 440 -250 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=M28
W=1.5
L=0.15
nf=1
mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
model=nfet_01v8
spiceprefix=X
}
N 920 -270 920 -290 {lab=rst}
N 920 -210 920 -190 {lab=vss}
N 920 -240 940 -240 {lab=vss}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l28g lab=pre_b}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l28d lab=rst}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l28s lab=vss}
C {devices/lab_pin.sym} 940 -240 0 1 {name=l28b lab=vss}
T {44 fF: closes the
reset switches first} 1040 -260 0 0 0.3 0.3 {}

T {steer release delay} 1440 -700 0 0 0.4 0.4 {}
T {The end of precharge reaches steer through this pair, so both resets open before the currents move.} 1440 -660 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -520 0 0 {name=M29
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
N 1520 -550 1520 -570 {lab=vdd}
N 1520 -490 1520 -470 {lab=pre_mid}
N 1520 -520 1540 -520 {lab=vdd}
C {devices/lab_pin.sym} 1480 -520 0 0 {name=l29g lab=pre_b}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l29s lab=vdd}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l29d lab=pre_mid}
C {devices/lab_pin.sym} 1540 -520 0 1 {name=l29b lab=vdd}
T {long L: release delay} 1640 -530 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -520 0 0 {name=M30
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 2120 -550 2120 -570 {lab=pre_mid}
N 2120 -490 2120 -470 {lab=vss}
N 2120 -520 2140 -520 {lab=vss}
C {devices/lab_pin.sym} 2080 -520 0 0 {name=l30g lab=pre_b}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l30d lab=pre_mid}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l30s lab=vss}
C {devices/lab_pin.sym} 2140 -520 0 1 {name=l30b lab=vss}
T {long L: release delay} 2240 -530 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -380 0 0 {name=M31
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
N 1520 -410 1520 -430 {lab=vdd}
N 1520 -350 1520 -330 {lab=pre_late_b}
N 1520 -380 1540 -380 {lab=vdd}
C {devices/lab_pin.sym} 1480 -380 0 0 {name=l31g lab=pre_mid}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l31s lab=vdd}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l31d lab=pre_late_b}
C {devices/lab_pin.sym} 1540 -380 0 1 {name=l31b lab=vdd}
T {long L: release delay} 1640 -390 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -380 0 0 {name=M32
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
N 2120 -410 2120 -430 {lab=pre_late_b}
N 2120 -350 2120 -330 {lab=vss}
N 2120 -380 2140 -380 {lab=vss}
C {devices/lab_pin.sym} 2080 -380 0 0 {name=l32g lab=pre_mid}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l32d lab=pre_late_b}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l32s lab=vss}
C {devices/lab_pin.sym} 2140 -380 0 1 {name=l32b lab=vss}
T {long L: release delay} 2240 -390 0 0 0.3 0.3 {}
