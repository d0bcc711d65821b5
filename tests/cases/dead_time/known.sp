* dead_time test: waveform stand-ins of known crossings for benches/common/dead_time.ctl
* tests/dead_time.tcl appends the parameters and the control block of benches/dead_time.sp, without the
* judge. The probe gives V_trip 0.700 V and a chain level of 0.73636 V (its out at 0.9 us).
* Window 0: channel 2's fg crosses 0.7 V at 0.7 us, and its out rises from 0 to 1.8 V over the next 6 ns,
* through the chain level 2.4545 ns later. The other edges pass vdd/2 at 3.0 (out_b), 3.5 (out_buf),
* 4.0 (fb2), 5.0 (fired_low), 5.5 (waiting), 6.0 (lift), 6.5 (steer) and 7.0 ns (steer_b).
* Window 1: channel 6's fg crosses at 1.7 us, its out takes 12 ns (4.9091 ns to the chain level), and the
* edges follow at 6.0, 6.6, 7.2, 8.0 (fired_high), 8.6, 9.1, 9.5 and 10.0 ns.
* fired_high rises at 6.2 ns in window 0 and fired_low at 9.0 ns in window 1, and every net of the path
* passes its level the wrong way at 0.1 us into the window, so a wrong net or sense shows.
.param dt_e0=0.7u dt_e1=1.7u

Vcore vdd_core 0 1.8
Vramp ramp 0 pwl(0 1.2 2.2u 0.2)
Vprobe_out probe_out 0 pwl(0 0 2.2u 1.8)
Vprobe_out_b probe_out_b 0 pwl(0 1.8 0.8999u 1.8 0.9001u 0)

* channel 2 wins window 0
.subckt qfg2_stub
Vout out 0 pwl(0 1.8 0.6u 1.8 0.6001u 0 0.7u 0 0.706u 1.8 1.5u 1.8)
Vout_b out_b 0 pwl(0 0 0.6u 0 0.6001u 1.8 {dt_e0+2.9n} 1.8 {dt_e0+3.1n} 0 1.5u 0)
Vout_buf out_buf 0 pwl(0 1.8 0.6u 1.8 0.6001u 0 {dt_e0+3.4n} 0 {dt_e0+3.6n} 1.8 1.5u 1.8)
.ends
.subckt channel2_stub
Vfg fg 0 pwl(0 0.2 0.6u 0.2 0.6001u 1.2 0.62u 1.2 0.78u 0.2 1.5u 0.2 1.5001u 1.2)
Xqfg qfg2_stub
.ends

* channel 6 wins window 1
.subckt qfg6_stub
Vout out 0 pwl(0 0 1.6u 1.8 1.6001u 0 1.7u 0 1.712u 1.8)
Vout_b out_b 0 pwl(0 1.8 1.6u 0 1.6001u 1.8 {dt_e1+5.9n} 1.8 {dt_e1+6.1n} 0)
Vout_buf out_buf 0 pwl(0 0 1.6u 1.8 1.6001u 0 {dt_e1+6.5n} 0 {dt_e1+6.7n} 1.8)
.ends
.subckt channel6_stub
Vfg fg 0 pwl(0 1.2 1.6u 0.2 1.6001u 1.2 1.62u 1.2 1.78u 0.2)
Xqfg qfg6_stub
.ends

.subckt nand_stub
Vfired_low fired_low 0 pwl(0 1.8 0.6u 1.8 0.6001u 0 {dt_e0+4.9n} 0 {dt_e0+5.1n} 1.8 1.6u 1.8 1.6001u 0
+ {dt_e1+8.9n} 0 {dt_e1+9.1n} 1.8)
Vfired_high fired_high 0 pwl(0 1.8 0.6u 1.8 0.6001u 0 {dt_e0+6.1n} 0 {dt_e0+6.3n} 1.8 1.6u 1.8 1.6001u 0
+ {dt_e1+7.9n} 0 {dt_e1+8.1n} 1.8)
Vwaiting waiting 0 pwl(0 0 0.6u 0 0.6001u 1.8 {dt_e0+5.4n} 1.8 {dt_e0+5.6n} 0 1.6u 0 1.6001u 1.8
+ {dt_e1+8.5n} 1.8 {dt_e1+8.7n} 0)
.ends

.subckt core_stub
Xch2 channel2_stub
Xch6 channel6_stub
Xnand nand_stub
Vfb2 fb2 0 pwl(0 0 0.6u 0 0.6001u 1.8 {dt_e0+3.9n} 1.8 {dt_e0+4.1n} 0 1.5u 0 1.5001u 1.8)
Vfb6 fb6 0 pwl(0 1.8 1.6u 0 1.6001u 1.8 {dt_e1+7.1n} 1.8 {dt_e1+7.3n} 0)
Vlift lift 0 pwl(0 1.8 0.6u 1.8 0.6001u 0 {dt_e0+5.9n} 0 {dt_e0+6.1n} 1.8 1.6u 1.8 1.6001u 0
+ {dt_e1+9.0n} 0 {dt_e1+9.2n} 1.8)
Vsteer steer 0 pwl(0 1.8 0.6u 1.8 0.6001u 0 {dt_e0+6.4n} 0 {dt_e0+6.6n} 1.8 1.6u 1.8 1.6001u 0
+ {dt_e1+9.4n} 0 {dt_e1+9.6n} 1.8)
Vsteer_b steer_b 0 pwl(0 0 0.6u 0 0.6001u 1.8 {dt_e0+6.9n} 1.8 {dt_e0+7.1n} 0 1.6u 0 1.6001u 1.8
+ {dt_e1+9.9n} 1.8 {dt_e1+10.1n} 0)
.ends
Xdut core_stub
