* wta8_bias: reference branch for the eight trickle gates
.subckt wta8_bias tbias vdd vss

* The branch is a long nfet with its gate at vdd into a pfet diode, so it has no loop and needs
* no start-up. The nfet is in triode, which keeps the trickle's rise from 1.62 to 1.98 V near 1.5x.

* pfet diode, W/L 3 against the trickle's 1/16
XD tbias tbias vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* decoupling to vdd
* about 0.4 pF of gate beside the 1 pF of trickle gates, so the trickle's V_SG holds through supply steps
XDC vdd tbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 114 um of nfet: about 0.45 uA at tt. L 19 each, the longest length that converges at ss, -40 C.
XL1 tbias vdd stack1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2 stack1 vdd stack2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL3 stack2 vdd stack3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL4 stack3 vdd stack4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL5 stack4 vdd stack5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL6 stack5 vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wta8_bias
