* input_step: input steps behind 1 pF of summing line, each window starting from the last one's levels
* Window 0 only sets the levels: channel 1 wins at 2.0 uA. Channel 1 then falls to 0.95 uA against
* channel 2 steady at 1.00 uA, channel 3 steps from zero to 1.00 uA against channel 6 steady at 0.95 uA,
* and channel 4 rises from 0.5 to 1.00 uA while channel 3 falls to 0.95 uA.
.param period=1u tstop=4.2u cline=1p
.include $ROOT/cells/wta8_channel.spice
.include $ROOT/cells/wta8_core.spice
.include $ROOT/benches/common/harness.spice
.option num_threads=1

* the pin's whole capacitance, with the harness's 100 fF
.csparam line_cap={cline + 100f}

Iin0 0 iin0 0.6u
Iin1 0 iin1 pwl(0 2.00u 1u 2.00u 1.001u 0.95u 2u 0.95u 2.001u 0.6u)
Iin2 0 iin2 pwl(0 1.00u 2u 1.00u 2.001u 0.6u)
Iin3 0 iin3 pwl(0 0 2u 0 2.001u 1.00u 3u 1.00u 3.001u 0.95u)
Iin4 0 iin4 pwl(0 0.5u 3u 0.5u 3.001u 1.00u)
Iin5 0 iin5 0.6u
Iin6 0 iin6 pwl(0 0.95u 3u 0.95u 3.001u 0.6u)
Iin7 0 iin7 0.6u

* summing lines
Cline0 iin0 0 {cline}
Cline1 iin1 0 {cline}
Cline2 iin2 0 {cline}
Cline3 iin3 0 {cline}
Cline4 iin4 0 {cline}
Cline5 iin5 0 {cline}
Cline6 iin6 0 {cline}
Cline7 iin7 0 {cline}

* stepping channels' pins and mirror diode nodes
.save v(iin1) v(iin3) v(iin4) v(xdut.xch1.g) v(xdut.xch3.g) v(xdut.xch4.g)

.control
set num_threads=1
tran 0.5n 4.2u
linearize
let period = 1u
let nwin = 4
let expect = vector(4)
let runner = vector(4)
let expect[0] = 1
let expect[1] = 2
let expect[2] = 3
let expect[3] = 4
let runner[0] = 2
let runner[1] = 1
let runner[2] = 6
let runner[3] = 3
.include $ROOT/benches/common/judge.ctl

set line_names = ( fall step rise rise_rival )
set line_pins = ( iin1 iin3 iin4 iin3 )
set line_gates = ( xdut.xch1.g xdut.xch3.g xdut.xch4.g xdut.xch3.g )
let line_window = vector(4)
let line_current = vector(4)
let line_window[0] = 1
let line_window[1] = 2
let line_window[2] = 3
let line_window[3] = 3
let line_current[0] = 0.95u
let line_current[1] = 1.00u
let line_current[2] = 1.00u
let line_current[3] = 0.95u
set tested_names = ( fall step rise )
let tested_window = vector(3)
let tested_window[0] = 1
let tested_window[1] = 2
let tested_window[2] = 3
.include $ROOT/benches/common/line.ctl
.endc
.end
