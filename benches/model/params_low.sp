* model parameters, second slope: channel 0 at 0.25 uA and channel 5 3% below it, 4.4 us clock
* Only this deck's fg slope is used, with that of params.sp at 0.5 uA, for C_eff and the trickle I_t. The
* window is 2.2 us long: the hot corner's 0.25 uA ramp takes about 1.6 us without a trickle. A 1 ns step
* (params.sp: 0.5 ns) costs 40% less and moves the ramp, release to crossing, by 0.01 ns at hot.
.param period=4.4u tstop=4.4u
.include $ROOT/benches/common/harness.spice
.option num_threads=1

Iin0 0 iin0 0.25u
Iin1 0 iin1 0
Iin2 0 iin2 0
Iin3 0 iin3 0
Iin4 0 iin4 0
Iin5 0 iin5 0.2425u
Iin6 0 iin6 0
Iin7 0 iin7 0

.control
set num_threads=1
tran 1n 4.4u
let period = 4.4u
let current = 0.25u
.include $ROOT/benches/model/params.ctl
.endc
.end
