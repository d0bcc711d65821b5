* datasheet: core supply power against clock, eight inputs from 0.90 to 1.10 uA, input current excluded
.param period=1u tstop={3.2*period}
.include $ROOT/cells/wta8_channel.spice
.include $ROOT/cells/wta8_core.spice
.include $ROOT/benches/common/harness.spice
.option num_threads=1
.csparam clock_period={period}
.csparam run_length={3.2*period}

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
tran 0.5n $&run_length
linearize
let period = clock_period
let nwin = 3
let expect = vector(3)*0 + 7
let runner = vector(3)*0 + 6
.include $ROOT/benches/common/judge.ctl

* two whole cycles after the first
let i_first = floor(period/step)
let i_last = floor(3*period/step)
let supply = i(vcore)
let core_uw = -mean(supply[i_first,i_last]) * v(vdd_core)[0] * 1e6
let clock_mhz = 1e-6 / period
echo "clock_mhz = $&clock_mhz"
echo "core_uw = $&core_uw"
.endc
.end
