* resolution: top two inputs 1.00 and 0.95 uA, single winner
* Inputs change at the falling clock edge before each window, and the previous winner becomes the
* runner-up. Window 2 puts 2 uA on channel 3, so window 3 also shows a channel recovering from a large step.
.param period=1u tstop=4.2u
.include $ROOT/cells/wta8_channel.spice
.include $ROOT/cells/wta8_core.spice
.include $ROOT/benches/common/harness.spice
.option num_threads=1

Iin0 0 iin0 0.6u
Iin1 0 iin1 0.6u
Iin2 0 iin2 pwl(0 1.00u 1u 1.00u 1.001u 0.95u 2u 0.95u 2.001u 0.6u)
Iin3 0 iin3 pwl(0 0.6u 2u 0.6u 2.001u 2.00u 3u 2.00u 3.001u 0.95u)
Iin4 0 iin4 0.6u
Iin5 0 iin5 pwl(0 0.5u 3u 0.5u 3.001u 1.00u)
Iin6 0 iin6 pwl(0 0.95u 1u 0.95u 1.001u 1.00u 3u 1.00u 3.001u 0.6u)
Iin7 0 iin7 0.6u

.control
set num_threads=1
tran 0.5n 4.2u
linearize
let period = 1u
let nwin = 4
let expect = vector(4)
let runner = vector(4)
let expect[0] = 2
let expect[1] = 6
let expect[2] = 3
let expect[3] = 5
let runner[0] = 6
let runner[1] = 2
let runner[2] = 6
let runner[3] = 3
.include $ROOT/benches/common/judge.ctl
.endc
.end
