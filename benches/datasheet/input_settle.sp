* datasheet: input settling, a channel stepping from zero against a steady 0.95 uA
* Window 0 is the reference: channel 5 holds 1 uA from the start against channel 1 at 0.95 uA.
* At the falling clock edge after it, channel 5 drops to zero and channel 4 steps from zero to
* 1 uA, so window 1 has the stepping channel against the same 0.95 uA.
.param period=1u tstop=2.2u cadd=0
.include $ROOT/cells/wta8_channel.spice
.include $ROOT/cells/wta8_core.spice
.include $ROOT/benches/common/harness.spice
.option num_threads=1
.csparam cadd_ff={cadd*1e15}

Iin0 0 iin0 0
Iin1 0 iin1 0.95u
Iin2 0 iin2 0
Iin3 0 iin3 0
Iin4 0 iin4 pwl(0 0 1u 0 1.001u 1.00u)
Iin5 0 iin5 pwl(0 1.00u 1u 1.00u 1.001u 0)
Iin6 0 iin6 0
Iin7 0 iin7 0

* input line capacitance, beside the harness's 100 fF
Ca0 iin0 0 {cadd}
Ca1 iin1 0 {cadd}
Ca2 iin2 0 {cadd}
Ca3 iin3 0 {cadd}
Ca4 iin4 0 {cadd}
Ca5 iin5 0 {cadd}
Ca6 iin6 0 {cadd}
Ca7 iin7 0 {cadd}

.control
set num_threads=1
tran 0.5n 2.2u
linearize
let period = 1u
let nwin = 2
let expect = vector(2)
let runner = vector(2)
let expect[0] = 5
let expect[1] = 4
let runner[0] = 1
let runner[1] = 1
.include $ROOT/benches/common/judge.ctl

* each window on its own: the judge leaves the last window's checks behind
let step_errors = (bad_bits + bad_ctrl) gt 0
let step_wins = 1 - step_errors
let steady_errors = errors - step_errors
let valid_level = v(valid)
let i_first = floor(0.5u/step)
let i_second = floor(1.5u/step)
let span = floor(0.5u/step)
let steady_valid = valid_level[i_first,i_first + span]
let step_valid = valid_level[i_second,i_second + span]
let steady_time_ns = mean(steady_valid lt vhalf) * length(steady_valid) * step * 1e9
let step_time_ns = mean(step_valid lt vhalf) * length(step_valid) * step * 1e9
echo "cadd_ff = $&cadd_ff"
echo "step_wins = $&step_wins"
echo "step_time_ns = $&step_time_ns"
echo "steady_errors = $&steady_errors"
echo "steady_time_ns = $&steady_time_ns"
.endc
.end
