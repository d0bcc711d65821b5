* wta8_qfg: quasi-floating-gate integrating inverter with capacitive latch
.subckt wta8_qfg x fg fb lift rst rst_b vpre vdd vss

* coupling capacitors, one 20 fF MIM unit
* 74 units: C1 about 1.5 pF, x to fg. x falls by (1 + C_fg/C1) times the fg ramp, so
* this keeps the winner's iout near 0.57 V at the hot crossing, clear of the mirror's compliance.
XC1 x fg sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=74 mult=74
* 9 units: C_eff about 0.37 pF with the x and fg wiring, for about 420 ns at hot
* fg on the bottom plate, shared with C1, C2 and C_lift
XC3 vss fg sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=9 mult=9
* 4 units: C2 latch kick under 0.45 V at fast
XC2 fb fg sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=4 mult=4
* 1 unit: lift step of tens of mV
XCL lift fg sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1 mult=1

* trip inverter
* W/L 2 puts trip near 0.6 V, short L keeps triode Miller on out near 3 fF
XMN out fg vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two L=2.25 in series: about 2.5 uA at tt, no bias branch.
* out lags its static level by C_out over its output conductance, which scales with this
* current, so the pull-up sets most of the dead time.
XMP1 out vss pullup vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The upper half is off during precharge, when MN holds out low anyway, and in a loser once
* lift has risen. The winner's stays on, because its out is a 1 fF node that would leak and unlatch.
XMP2 pullup cut vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up cut = rst or (lift and fb)
* minimum sizes: only cut's edges at the window start and after the decision are timed
XCN1 cut_b rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN2 cut_b lift cut_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN3 cut_stack fb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP1 cut_b rst cut_mid vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP2 cut_mid lift vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP3 cut_mid fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN4 cut cut_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP4 cut cut_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* chain to fb
* The first stage is current-starved, so it switches low (near 0.6 V at tt)
* and never draws more than the starve current.
* minimum nfet, light load on out
XN1 out_b out vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pfet, light load on out
XP1 out_b out starve vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long: starve current about 1.4 uA at tt
XPS starve vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small second stage, only its rising edge is timed
XN2 out_buf out_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 3x pfet: fast rise into the last stage
XP2 out_buf out_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
* pulls C2 and its 5 fF loads down in about 100 ps
XN3 fb out_buf vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fb rises only at reset
XP3 fb out_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* resets
* The fg reset pfet sits in its own well tied to vpre. With the well at vdd,
* body effect leaves it in weak inversion at ss, -40 C and vpre 1.0 V, and fg
* stalls about 0.1 V below vpre after 400 ns.
* W=6: 1.6 pF to within 1 mV of vpre in 400 ns at ss cold. L 0.18: at L 0.15 it leaks
* about 12 nA into a latched winner's fg at hot.
XRP fg rst_b vpre vpre sky130_fd_pr__pfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* fg reset nfet: carries the low side at fast
XRN fg rst vpre vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x reset pfet. L 0.5: at L 0.15 it leaks tens of nA into x at ff, 125 C.
* W 1 still brings x back to vdd within the precharge at slow.
XRX x rst_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The pseudo-resistor keeps its gate at vpre, so it stays off while fg ramps
* down and only leaks fg back toward vpre over microseconds.
* minimum size, leakage only
XPR fg vpre vpre vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends wta8_qfg
