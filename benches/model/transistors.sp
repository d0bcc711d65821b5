* model's transistor cases: the decision case (1.00 against 0.80 uA), then the pattern
* The pattern comes first because its winner steps from zero, and a step from zero settles late
* (the input's line capacitance); the decision case's winner then steps from 1.20 uA.
.param period=1u tstop=2.2u
.include $ROOT/benches/common/harness.spice
.option num_threads=1

* window 1 at 0.5 us: pattern; window 2 at 1.5 us: decision case
Iin0 0 iin0 0
Iin1 0 iin1 pwl(0 1.05u 1u 1.05u 1.001u 0.80u)
Iin2 0 iin2 pwl(0 1.00u 1u 1.00u 1.001u 0)
Iin3 0 iin3 pwl(0 1.32u 1u 1.32u 1.001u 0)
Iin4 0 iin4 pwl(0 1.20u 1u 1.20u 1.001u 1.00u)
Iin5 0 iin5 pwl(0 1.45u 1u 1.45u 1.001u 0)
Iin6 0 iin6 0
Iin7 0 iin7 0

.control
set num_threads=1
tran 0.5n 2.2u
let vhalf = v(vdd_core)[0] / 2
meas tran t_clk1 when v(clk)=$&vhalf rise=1 td=0.4u
meas tran t_valid1 when v(valid)=$&vhalf rise=1 td=$&t_clk1
meas tran t_clk2 when v(clk)=$&vhalf rise=1 td=1.4u
meas tran t_valid2 when v(valid)=$&vhalf rise=1 td=$&t_clk2

* index one ns after valid
let t_index1 = t_valid1 + 1n
let t_index2 = t_valid2 + 1n
meas tran b2_1 find v(index2) at=$&t_index1
meas tran b1_1 find v(index1) at=$&t_index1
meas tran b0_1 find v(index0) at=$&t_index1
meas tran b2_2 find v(index2) at=$&t_index2
meas tran b1_2 find v(index1) at=$&t_index2
meas tran b0_2 find v(index0) at=$&t_index2
let pattern_index = 4*(b2_1 gt vhalf) + 2*(b1_1 gt vhalf) + (b0_1 gt vhalf)
let decision_index = 4*(b2_2 gt vhalf) + 2*(b1_2 gt vhalf) + (b0_2 gt vhalf)

let pattern_ns = (t_valid1 - t_clk1) * 1e9
let decision_ns = (t_valid2 - t_clk2) * 1e9
echo "pattern_ns = $&pattern_ns"
echo "pattern_index = $&pattern_index"
echo "decision_ns = $&decision_ns"
echo "decision_index = $&decision_index"
.endc
.end
