* wta8 decision strobe
.subckt wta8_strobe win0 win1 win2 win3 win4 win5 win6 win7 decided vdd vss

* Every pfet is drawn at L=0.18 or longer. At L=0.15 an ff pfet leaks about 0.2 uA/um at 125 C.

* no win among 0 to 3
* minimum: fast fall, light win load
XM1 none_low win0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: fast fall, light win load
XM2 none_low win1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: fast fall, light win load
XM3 none_low win2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: fast fall, light win load
XM4 none_low win3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four in series, rises only at precharge
XM5 none_low win0 stack_low1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* four in series, rises only at precharge
XM6 stack_low1 win1 stack_low2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* four in series, rises only at precharge
XM7 stack_low2 win2 stack_low3 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* four in series, rises only at precharge
XM8 stack_low3 win3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* no win among 4 to 7
* minimum: fast fall, light win load
XM9 none_high win4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: fast fall, light win load
XM10 none_high win5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: fast fall, light win load
XM11 none_high win6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: fast fall, light win load
XM12 none_high win7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four in series, rises only at precharge
XM13 none_high win4 stack_high1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* four in series, rises only at precharge
XM14 stack_high1 win5 stack_high2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* four in series, rises only at precharge
XM15 stack_high2 win6 stack_high3 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* four in series, rises only at precharge
XM16 stack_high3 win7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* any win
* drives one delay stage
XM17 any none_low vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives one delay stage
XM18 any none_high vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two in series
XM19 any none_low any_stack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two in series
XM20 any_stack none_high vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* setup delay
* The controller registers the raw win bits on this edge, so the long-channel pair sets their setup margin.
* long L: shorter than the nfet, weak pfet at ss cold
XM21 delay1 any vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long L: about 2 ns a stage at tt
XM22 delay1 any vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long L: shorter than the nfet, weak pfet at ss cold
XM23 delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long L: about 2 ns a stage at tt
XM24 delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, edge restored
* minimum: sharpens the slow ramp
XM25 decided_b delay2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: sharpens the slow ramp
XM26 decided_b delay2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 10 fF clock load
XM27 decided decided_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 10 fF clock load
XM28 decided decided_b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

.ends wta8_strobe
