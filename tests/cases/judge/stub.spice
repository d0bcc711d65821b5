* Waveform stand-ins for the judge tests: the nets the judge reads, with known crossings
* The decks are run from build/judge, where tests/judge.tcl copies them.
* Window 0 runs from 0.5 to 1.0 us and window 1 from 1.5 to 2.0 us. In each window a channel's fg falls
* from 1.2 V through m at time t to a at time c, then to b 10 ns later, and returns at the window's end.
* x and iout fall to xm and im 10 ns after c. F's out rises to o at c and falls back 10 ns later, and
* its out_buf likewise to u.
.subckt qfg_stub fg a1=1.2 b1=1.2 c1=0.7u m1=1.2 t1=0.6u o1=0 u1=0 a2=1.2 b2=1.2 c2=1.7u m2=1.2 t2=1.6u o2=0 u2=0
Vfg fg 0 pwl(0 1.2 0.5u 1.2 {t1} {m1} {c1} {a1} {c1+10n} {b1} 1u {b1} 1.01u 1.2
+ 1.5u 1.2 {t2} {m2} {c2} {a2} {c2+10n} {b2} 2u {b2} 2.01u 1.2)
Vout out 0 pwl(0 0 0.5u 0 {c1} {o1} {c1+10n} 0 1.5u 0 {c2} {o2} {c2+10n} 0)
Vout_buf out_buf 0 pwl(0 0 0.5u 0 {c1} {u1} {c1+10n} 0 1.5u 0 {c2} {u2} {c2+10n} 0)
.ends

.subckt channel_stub a1=1.2 b1=1.2 c1=0.7u m1=1.2 t1=0.6u o1=0 u1=0 x1=1.8 i1=1.8
+ a2=1.2 b2=1.2 c2=1.7u m2=1.2 t2=1.6u o2=0 u2=0 x2=1.8 i2=1.8
Xqfg fg qfg_stub a1={a1} b1={b1} c1={c1} m1={m1} t1={t1} o1={o1} u1={u1}
+ a2={a2} b2={b2} c2={c2} m2={m2} t2={t2} o2={o2} u2={u2}
Vx x 0 pwl(0 1.8 0.5u 1.8 {c1+10n} {x1} 1u {x1} 1.01u 1.8 1.5u 1.8 {c2+10n} {x2} 2u {x2} 2.01u 1.8)
Viout iout 0 pwl(0 1.8 0.5u 1.8 {c1+10n} {i1} 1u {i1} 1.01u 1.8 1.5u 1.8 {c2+10n} {i2} 2u {i2} 2.01u 1.8)
.ends

* steer_b is high from 10 ns into each window until s1 or s2
.subckt steer_stub steer_b s1=0.9u s2=1.9u
Vsteer steer_b 0 pwl(0 0 0.51u 0 0.5101u 1.8 {s1} 1.8 {s1+0.1n} 0 1.51u 0 1.5101u 1.8 {s2} 1.8 {s2+0.1n} 0)
.ends

* lift rises over 10 ns from l1 and from l2, and falls at each window's end
.subckt lift_stub lift l1=0.9u l2=1.9u
Vlift lift 0 pwl(0 0 {l1} 0 {l1+10n} 1.8 1u 1.8 1.01u 0 {l2} 0 {l2+10n} 1.8 2u 1.8 2.01u 0)
.ends

Vcore vdd_core 0 1.8

* trip probe: the ramp crosses 0.6 V at 1.2 us, where out rises through vdd/2; out_b falls where out
* has reached 0.70 V
Vramp ramp 0 pwl(0 1.2 2u 0.2)
.subckt probe_stub out out_b
Vout out 0 pwl(0 0 1.0u 0 1.2u 0.85 1.2001u 1.8)
Vout_b out_b 0 pwl(0 1.8 1.1647u 1.8 1.1648u 0)
.ends

* stand-ins with an edge the wrong way round
.subckt lift_falling_stub lift l1=0.9u l2=1.9u
Vlift lift 0 pwl(0 1.8 {l1} 1.8 {l1+10n} 0 1u 0 1.01u 1.8 {l2} 1.8 {l2+10n} 0 2u 0 2.01u 1.8)
.ends
.subckt probe_rising_stub out out_b
Vout out 0 pwl(0 0 1.0u 0 1.2u 0.85 1.2001u 1.8)
Vout_b out_b 0 pwl(0 0 1.1647u 0 1.1648u 1.8)
.ends
