* tbias test: a stand-in tbias line of known excursion in each frame
* tests/tbias.tcl appends the control block. Frame 0 holds a 50 mV reset transient, which the figure
* must leave out. Frames 1, 2 and 3 swing by 0.6, 1.0 and 0.4 mV about 0.75 V.
.subckt core_stub
Vt tbias 0 pwl(0 0.70 0.2u 0.75 1.0u 0.75
+ 1.5u 0.7506 1.7u 0.75 2.0u 0.75
+ 2.5u 0.7490 2.7u 0.75 3.0u 0.75
+ 3.5u 0.7504 3.7u 0.75 4.0u 0.75)
.ends
Xdut core_stub
Rload 1 0 1k
Vload 1 0 0
