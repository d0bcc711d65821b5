* wta8_trip: trip inverter F with its pull-up and the starved first chain stage
* The benches' V_trip probe. These are the devices of wta8_qfg's trip cluster, drawn by the same
* lines of the layout script, so LVS holds both cells to the same sizes.
.subckt wta8_trip fg out out_b rst vdd vss

* trip inverter
* W/L 2 puts trip near 0.6 V, short L keeps triode Miller on out near 3 fF
XMN out fg vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two L=2.25 in series: about 2.5 uA at tt, no bias branch.
* out lags its static level by C_out over its output conductance, which scales with this
* current, so the pull-up sets most of the dead time.
XMP1 out vss pullup vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The upper half takes its gate from the port rst, which a channel drives from its pull-up cut
* and the probe holds low, as a channel's cut is during its ramp.
XMP2 pullup rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first chain stage
* The stage is current-starved, so it switches low (near 0.6 V at tt)
* and never draws more than the starve current.
* minimum nfet, light load on out
XN1 out_b out vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pfet, light load on out
XP1 out_b out starve vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long: starve current about 1.4 uA at tt
XPS starve vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wta8_trip
