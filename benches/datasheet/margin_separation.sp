* datasheet: runner-up margin against separation, top input 1.00 uA
.param period=1u tstop=2.2u separation_pct=5
.include $ROOT/cells/wta8_channel.spice
.include $ROOT/cells/wta8_core.spice
.include $ROOT/benches/common/harness.spice
.option num_threads=1
.csparam separation={separation_pct}

Iin0 0 iin0 0
Iin1 0 iin1 {1u*(1 - separation_pct/100)}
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
let expect = vector(2)*0 + 4
let runner = vector(2)*0 + 1
.include $ROOT/benches/common/judge.ctl

echo "separation_pct = $&separation"
.endc
.end
