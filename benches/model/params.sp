* model parameters: channel 0 at 0.5 uA and channel 5 3% below it, 2 us clock
* The window is 1 us long, so the 0.5 uA ramp crosses inside it at every corner. This deck gives V_trip,
* V_dif, t_rel, t_inh and t_dead, and its fg slope with that of params_low.sp (0.25 uA) C_eff and I_t.
.param period=2u tstop=2u
.include $ROOT/benches/common/harness.spice
.option num_threads=1

Iin0 0 iin0 0.5u
Iin1 0 iin1 0
Iin2 0 iin2 0
Iin3 0 iin3 0
Iin4 0 iin4 0
Iin5 0 iin5 0.485u
Iin6 0 iin6 0
Iin7 0 iin7 0

.control
set num_threads=1
tran 0.5n 2u
let period = 2u
let current = 0.5u
.include $ROOT/benches/model/params.ctl
.endc
.end
