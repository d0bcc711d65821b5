* wta8 win output buffer
.subckt wta8_buffer fb win vdd vss

* Every pfet is drawn at L=0.18 or longer. At L=0.15 an ff pfet leaks about 0.2 uA/um at 125 C.
* minimum: fb is the latch node
XM1 fb_b fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: fb is the latch node
XM2 fb_b fb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* taper about 2.5
XM3 win_b fb_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* taper about 2.5
XM4 win_b fb_b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* pin 20 fF plus strobe input
XM5 win win_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pin 20 fF plus strobe input
XM6 win win_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends wta8_buffer
