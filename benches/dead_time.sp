* dead_time: the winner's path from its fg crossing V_trip to steer_b, step by step
* Window 0 is resolution's first (channel 2 at 1.00 uA against channel 6 at 0.95 uA), so the NAND
* fires on its low half, and window 1 swaps the two, so it fires on its high half.
.param period=1u tstop=2.2u
.include $ROOT/cells/wta8_channel.spice
.include $ROOT/cells/wta8_core.spice
.include $ROOT/benches/common/harness.spice
.option num_threads=1

Iin0 0 iin0 0.6u
Iin1 0 iin1 0.6u
Iin2 0 iin2 pwl(0 1.00u 1u 1.00u 1.001u 0.95u)
Iin3 0 iin3 0.6u
Iin4 0 iin4 0.6u
Iin5 0 iin5 0.5u
Iin6 0 iin6 pwl(0 0.95u 1u 0.95u 1.001u 1.00u)
Iin7 0 iin7 0.6u

* the path's nets besides the harness's
.save v(xdut.xch2.xqfg.out_b) v(xdut.xch2.xqfg.out_buf) v(xdut.fb2)
.save v(xdut.xch6.xqfg.out_b) v(xdut.xch6.xqfg.out_buf) v(xdut.fb6)
.save v(xdut.xnand.fired_low) v(xdut.xnand.fired_high) v(xdut.xnand.waiting) v(xdut.steer)

.control
set num_threads=1
* A 0.05 ns step, so that the edges are read on a fine grid.
tran 0.05n 2.2u
linearize
let period = 1u
let nwin = 2
let expect = vector(2)
let runner = vector(2)
let expect[0] = 2
let expect[1] = 6
let runner[0] = 6
let runner[1] = 2
.include $ROOT/benches/common/judge.ctl
set path_names = ( low high )
.include $ROOT/benches/common/dead_time.ctl
.endc
.end
