* tbias: the trickle bias line's excursion over a frame, with the winner moving between channels
.param period=1u tstop=4.2u
.include $ROOT/cells/wta8_channel.spice
.include $ROOT/cells/wta8_core.spice
.include $ROOT/benches/common/harness.spice
.option num_threads=1
.save v(xdut.tbias)

Iin0 0 iin0 0.9u
Iin1 0 iin1 0.9u
Iin2 0 iin2 pwl(0 1.00u 1u 1.00u 1.001u 0.95u 3u 0.95u 3.001u 0)
Iin3 0 iin3 0.9u
Iin4 0 iin4 0.9u
Iin5 0 iin5 pwl(0 0.95u 1u 0.95u 1.001u 1.00u 2u 1.00u 2.001u 0.95u)
Iin6 0 iin6 pwl(0 0.9u 2u 0.9u 2.001u 1.00u)
Iin7 0 iin7 0.9u

.control
set num_threads=1
tran 0.5n 4.2u
linearize
let period = 1u
let nwin = 4
let expect = vector(4)
let runner = vector(4)
let expect[0] = 2
let expect[1] = 5
let expect[2] = 6
let expect[3] = 6
let runner[0] = 5
let runner[1] = 2
let runner[2] = 5
let runner[3] = 5
.include $ROOT/benches/common/judge.ctl
let nframes = 4
.include $ROOT/benches/common/excursion.ctl
.endc
.end
