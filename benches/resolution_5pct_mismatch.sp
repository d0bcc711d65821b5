* resolution_5pct_mismatch: top two inputs 1.00 and 0.95 uA under mismatch, one fixed-seed sample a run
* Channels 2 and 6 take the lead in turn, changing at the falling clock edge before each window.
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
Iin5 0 iin5 0.6u
Iin6 0 iin6 pwl(0 0.95u 1u 0.95u 1.001u 1.00u)
Iin7 0 iin7 0.6u

.control
set num_threads=1
tran 0.5n 2.2u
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
.endc
.end
