* rotation: every channel wins in turn, whole circuit with its controller
* Window w runs from w+0.5 to w+1 us. Channel w carries 1.00 uA there and the previous winner 0.90 uA as
* runner-up, over a floor of 0.70 uA. Inputs change at the falling clock edge before each window.
.param period=1u tstop=8.6u
.include $ROOT/cells/wta8_channel.spice
.include $ROOT/cells/wta8_core.spice
.include $ROOT/benches/common/harness.spice
.option num_threads=1

* floor
Ib0 0 iin0 0.7u
Ib1 0 iin1 0.7u
Ib2 0 iin2 0.7u
Ib3 0 iin3 0.7u
Ib4 0 iin4 0.7u
Ib5 0 iin5 0.7u
Ib6 0 iin6 0.7u
Ib7 0 iin7 0.7u

* winner, 0.30 uA more in its own window
Iw0 0 iin0 pulse(0 0.3u 0u 1n 1n 999n 16u)
Iw1 0 iin1 pulse(0 0.3u 1u 1n 1n 999n 16u)
Iw2 0 iin2 pulse(0 0.3u 2u 1n 1n 999n 16u)
Iw3 0 iin3 pulse(0 0.3u 3u 1n 1n 999n 16u)
Iw4 0 iin4 pulse(0 0.3u 4u 1n 1n 999n 16u)
Iw5 0 iin5 pulse(0 0.3u 5u 1n 1n 999n 16u)
Iw6 0 iin6 pulse(0 0.3u 6u 1n 1n 999n 16u)
Iw7 0 iin7 pulse(0 0.3u 7u 1n 1n 999n 16u)

* runner-up, 0.20 uA more in the window after its own
Ir0 0 iin0 pulse(0 0.2u 1u 1n 1n 999n 16u)
Ir1 0 iin1 pulse(0 0.2u 2u 1n 1n 999n 16u)
Ir2 0 iin2 pulse(0 0.2u 3u 1n 1n 999n 16u)
Ir3 0 iin3 pulse(0 0.2u 4u 1n 1n 999n 16u)
Ir4 0 iin4 pulse(0 0.2u 5u 1n 1n 999n 16u)
Ir5 0 iin5 pulse(0 0.2u 6u 1n 1n 999n 16u)
Ir6 0 iin6 pulse(0 0.2u 7u 1n 1n 999n 16u)
Ir7 0 iin7 pulse(0 0.2u 0u 1n 1n 999n 16u)

.control
set num_threads=1
tran 0.5n 8.6u
linearize
let period = 1u
let nwin = 8
let expect = vector(8)
let runner = expect - 1
let runner[0] = 7
.include $ROOT/benches/common/judge.ctl
.endc
.end
