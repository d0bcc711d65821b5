* judge test: known answers, the worse window second
* Channel 5 wins with dead time 5 ns, decision 260 ns and its runner-up 20 mV above trip; channel 2
* wins with dead time 8 ns, decision 300 ns and its runner-up 35 mV above trip. V_trip is 0.6 V.
* Channel 5 is window 0.
* At the last step above trip channel 5 has x 0.504 V and iout 0.600 V, and its fg slope falls 15.6%
* from the first quarter of the ramp to the last; channel 2 has x 0.552 V, iout 0.744 V and 12.5%.
* The runner-ups' F outputs peak at 0.30 and 0.45 V against a chain level of 0.700 V, their out_buf at
* 0.05 and 0.11 V, and lift moves their fg by 76 and 38 mV.
.include stub.spice

.subckt core_stub
Xsteer steer_b steer_stub s1=0.745u s2=1.748u
Xlift lift lift_stub l1=0.7402u l2=1.7402u
Xch0 channel_stub
Xch1 channel_stub
Xch2 channel_stub a2=0.6 b2=0.3 c2=1.74u t2=1.62u m2=0.88 x2=0.5 i2=0.7
Xch3 channel_stub a1=0.62 b1=0.70 c1=0.74u o1=0.3 u1=0.05
Xch4 channel_stub
Xch5 channel_stub a1=0.6 b1=0.25 c1=0.74u t1=0.63u m1=0.85 x1=0.45 i1=0.55
Xch6 channel_stub a2=0.635 b2=0.675 c2=1.74u o2=0.45 u2=0.11
Xch7 channel_stub
.ends
Xdut core_stub

Xprobe probe_out probe_out_b probe_stub

Vwin0 win0 0 0
Vwin1 win1 0 0
Vwin2 win2 0 pwl(0 0 1.7500u 0 1.7501u 1.8 2.0u 1.8 2.01u 0)
Vwin3 win3 0 0
Vwin4 win4 0 0
Vwin5 win5 0 pwl(0 0 0.7500u 0 0.7501u 1.8 1.0u 1.8 1.01u 0)
Vwin6 win6 0 0
Vwin7 win7 0 0
Vvalid valid 0 pwl(0 0 0.7600u 0 0.7601u 1.8 1.0000u 1.8 1.0100u 0 1.8000u 0 1.8001u 1.8 2.0000u 1.8 2.0100u 0)
Vindex2 index2 0 pwl(0 0 0.7600u 0 0.7601u 1.8 1.0000u 1.8 1.0100u 0)
Vindex1 index1 0 pwl(0 0 1.8000u 0 1.8001u 1.8 2.0000u 1.8 2.0100u 0)
Vindex0 index0 0 pwl(0 0 0.7600u 0 0.7601u 1.8 1.0000u 1.8 1.0100u 0)
Vrvalid rvalid 0 pwl(0 0 1.0010u 0 1.0011u 1.8)
Vrindex2 rindex2 0 pwl(0 0 1.0010u 0 1.0011u 1.8 2.0010u 1.8 2.0110u 0)
Vrindex1 rindex1 0 pwl(0 0 2.0010u 0 2.0011u 1.8 2.2000u 1.8 2.2100u 0)
Vrindex0 rindex0 0 pwl(0 0 1.0010u 0 1.0011u 1.8 2.0010u 1.8 2.0110u 0)
Vnone none 0 pwl(0 1.8 1.001u 1.8 1.0011u 0)
Vmulti multi 0 0

.control
tran 0.5n 2.2u
linearize
let period = 1u
let nwin = 2
let expect = vector(2)
let runner = vector(2)
let expect[0] = 5
let expect[1] = 2
let runner[0] = 3
let runner[1] = 6
.include ../../benches/common/judge.ctl
.endc
.end
