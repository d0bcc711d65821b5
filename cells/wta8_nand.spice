* wta8 inhibition NAND with steering and reset drivers
.subckt wta8_nand pre fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 rst rst_b steer steer_b lift vdd vss

* Every pfet is drawn at L=0.18 or longer. At L=0.15 an ff pfet leaks about 0.2 uA/um at 125 C.

* channels 0 to 3 fired
* W 2: fired carries about 40 fF of wiring, and fb already 140 fF
XM1 fired_low fb0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 2: fired carries about 40 fF of wiring, and fb already 140 fF
XM2 fired_low fb1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 2: fired carries about 40 fF of wiring, and fb already 140 fF
XM3 fired_low fb2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 2: fired carries about 40 fF of wiring, and fb already 140 fF
XM4 fired_low fb3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum: fb load, slow edge only at precharge
XM5 fired_low fb0 stack_low1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: fb load, slow edge only at precharge
XM6 stack_low1 fb1 stack_low2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: fb load, slow edge only at precharge
XM7 stack_low2 fb2 stack_low3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: fb load, slow edge only at precharge
XM8 stack_low3 fb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* channels 4 to 7 fired
* W 2: fired carries about 40 fF of wiring, and fb already 140 fF
XM9 fired_high fb4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 2: fired carries about 40 fF of wiring, and fb already 140 fF
XM10 fired_high fb5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 2: fired carries about 40 fF of wiring, and fb already 140 fF
XM11 fired_high fb6 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 2: fired carries about 40 fF of wiring, and fb already 140 fF
XM12 fired_high fb7 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum: fb load, slow edge only at precharge
XM13 fired_high fb4 stack_high1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: fb load, slow edge only at precharge
XM14 stack_high1 fb5 stack_high2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: fb load, slow edge only at precharge
XM15 stack_high2 fb6 stack_high3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: fb load, slow edge only at precharge
XM16 stack_high3 fb7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* no winner yet
* fast fall on the first fired channel, about 30 fF of wiring
XM17 waiting fired_low vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fast fall on the first fired channel, about 30 fF of wiring
XM18 waiting fired_high vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rises only at precharge, keeps fired nets light
XM19 waiting fired_low nor_mid vdd sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rises only at precharge, keeps fired nets light
XM20 nor_mid fired_high vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lift driver
* 180 fF of MIM: sharp rising kick
XM21 lift waiting vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* falls only at precharge
XM22 lift waiting vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* precharge input and reset drivers
* 68 fF: opens the pfet resets first
XM23 rst_b pre vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 68 fF at precharge start
XM24 rst_b pre vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* drives rst driver, delay and steer gate
XM25 pre_b pre vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* drives rst driver, delay and steer gate
XM26 pre_b pre vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* 44 fF at precharge start
XM27 rst pre_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 44 fF: closes the reset switches first
XM28 rst pre_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* steer release delay
* The end of precharge reaches steer through this pair, so both resets open before the currents move.
* long L: release delay
XM29 pre_mid pre_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long L: release delay
XM30 pre_mid pre_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long L: release delay
XM31 pre_late_b pre_mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long L: release delay
XM32 pre_late_b pre_mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steer = pre or lift
* waiting sits at the foot of the stack, so its rise at precharge shares no charge with steer.
* fast at precharge start
XM33 steer pre_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as M33
XM34 steer pre_late_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* critical rise after a fired channel: 140 fF of line and eight switch gates
XM35 steer waiting vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* three in series, falls only at release, which it delays behind the resets
XM36 steer pre_b steer_stack1 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* three in series, falls only at release, which it delays behind the resets
XM37 steer_stack1 pre_late_b steer_stack2 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* three in series, falls only at release, which it delays behind the resets
XM38 steer_stack2 waiting vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* steer_b driver
* starts the integration at release: 140 fF of line and eight switch gates
XM39 steer_b steer vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* critical fall after a fired channel: 140 fF of line and eight switch gates
XM40 steer_b steer vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends wta8_nand
