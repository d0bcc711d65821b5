* power: core supply at 1 MHz, eight inputs from 0.90 to 1.10 uA, input current excluded
* The top two stand 5% apart, so every window has a single winner to judge.
.param period=1u tstop=3.2u
.include $ROOT/cells/wta8_channel.spice
.include $ROOT/cells/wta8_core.spice
.include $ROOT/benches/common/harness.spice
.option num_threads=1

Iin0 0 iin0 0.90u
Iin1 0 iin1 0.92u
Iin2 0 iin2 0.94u
Iin3 0 iin3 0.96u
Iin4 0 iin4 0.98u
Iin5 0 iin5 1.00u
Iin6 0 iin6 1.04u
Iin7 0 iin7 1.10u

.control
set num_threads=1
tran 0.5n 3.2u
linearize
let period = 1u
let nwin = 3
let expect = vector(3)*0 + 7
let runner = vector(3)*0 + 6
.include $ROOT/benches/common/judge.ctl

* two whole cycles after the first
let i_first = floor(1u/step)
let i_last = floor(3u/step)
let supply = i(vcore)
let core_uw = -mean(supply[i_first,i_last]) * v(vdd_core)[0] * 1e6
echo "core_uw = $&core_uw"
.endc
.end
