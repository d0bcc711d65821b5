* datasheet: decision time against the top input, 2 us clock
* The 2 us period gives a 1 us window, so a ramp longer than the 500 ns window of a 1 MHz
* clock is still timed. within_500ns says whether the point decides within a 1 MHz window.
.param period=2u tstop=4.2u itop=1u
.include $ROOT/cells/wta8_channel.spice
.include $ROOT/cells/wta8_core.spice
.include $ROOT/benches/common/harness.spice
.option num_threads=1
.csparam itop_ua={itop*1e6}

Iin0 0 iin0 0
Iin1 0 iin1 {0.8*itop}
Iin2 0 iin2 0
Iin3 0 iin3 0
Iin4 0 iin4 {itop}
Iin5 0 iin5 0
Iin6 0 iin6 0
Iin7 0 iin7 0

.control
set num_threads=1
tran 0.5n 4.2u
linearize
let period = 2u
let nwin = 2
let expect = vector(2)*0 + 4
let runner = vector(2)*0 + 1
.include $ROOT/benches/common/judge.ctl

* clock edge to the winner's fg crossing V_trip, in the last window
let ramp_ns = n_above * step * 1e9
let within_500ns = (time_ns le 500) & (errors eq 0)
echo "itop_ua = $&itop_ua"
echo "ramp_ns = $&ramp_ns"
echo "within_500ns = $&within_500ns"
.endc
.end
