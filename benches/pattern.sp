* pattern: channels 1 to 5 at 1.05, 1.00, 1.32, 1.20 and 1.45 uA; channel 5 must win every window
.param period=1u tstop=2.2u
.include $ROOT/cells/wta8_channel.spice
.include $ROOT/cells/wta8_core.spice
.include $ROOT/benches/common/harness.spice
.option num_threads=1

Iin0 0 iin0 0
Iin1 0 iin1 1.05u
Iin2 0 iin2 1.00u
Iin3 0 iin3 1.32u
Iin4 0 iin4 1.20u
Iin5 0 iin5 1.45u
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
let expect[0] = 5
let expect[1] = 5
let runner[0] = 3
let runner[1] = 3
.include $ROOT/benches/common/judge.ctl
.endc
.end
