* wta8_steer: current steering switches
.subckt wta8_steer iout x vdd steer steer_b vss

* Both switches carry the same current at the same gate voltage, so iout keeps its level when
* the current moves between them. What is left is their threshold mismatch, which shares charge
* between iout and x at the start of integration. At L 1 that is 0.065% of 1 uA at tt in the offset
* budget, against 0.176% at L 0.3, for about 20 fF more on each steering line.

* integrate
* small: little charge injected on x
XM1 x steer_b iout vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steer away
* as the integrate switch
XM2 vdd steer iout vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
