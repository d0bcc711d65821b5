* wta8_mirror: self-cascode nfet input mirror, 1:1
.subckt wta8_mirror iin iout vss

* The top devices are wide and run near weak inversion, so the bottom ones take most of the
* overdrive and sit close to saturation. That keeps the output in saturation down to 0.35 V
* even at the fast corner, where the overdrive reaches 0.34 V.

* input side
* 30 um2: gain sigma 0.8% at slow; V_ov 0.26 V at tt
XM1 in_mid iin vss vss sky130_fd_pr__nfet_01v8 W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide: small share of the drop
XM2 iin iin in_mid vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output side
* as the input bottom device
XM3 out_mid iin vss vss sky130_fd_pr__nfet_01v8 W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L 1: output resistance; wide: compliance
XM4 iout iin out_mid vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
