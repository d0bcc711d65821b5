* decision: clock edge to valid index, top input at 1 uA
.param period=1u tstop=2.2u
.include $ROOT/cells/wta8_channel.spice
.include $ROOT/cells/wta8_core.spice
.include $ROOT/benches/common/harness.spice
.option num_threads=1

Iin0 0 iin0 0
Iin1 0 iin1 0.8u
Iin2 0 iin2 0
Iin3 0 iin3 0
Iin4 0 iin4 1.00u
Iin5 0 iin5 0
Iin6 0 iin6 0
Iin7 0 iin7 0

.control
set num_threads=1
tran 0.5n 2.2u
linearize
let period = 1u
let nwin = 2
let expect = vector(2)
let runner = vector(2)
let expect[0] = 4
let expect[1] = 4
let runner[0] = 1
let runner[1] = 1
.include $ROOT/benches/common/judge.ctl
.endc
.end
