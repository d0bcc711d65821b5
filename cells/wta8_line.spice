* wta8_line: input line buffer and trickle
.subckt wta8_line iin g tbias vdd vss

* common-gate buffer, gate at vss
* The pin then sits one V_SG above vss and moves only with the buffer's own V_SG, so the
* summing line need not swing to the mirror's V_GS. W 8 keeps V_SD at 1 uA above 0.1 V at hot;
* at 2 uA there it enters triode (about 60 mV), which the pin's headroom at slow requires.
XB g vss iin vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trickle from vdd into the pin
* keeps the buffer conducting at zero input; about 21 nA at hot, 31 nA at fast.
* 16 um2: trickle mismatch far under 0.3% of 1 uA
XT iin tbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wta8_line
