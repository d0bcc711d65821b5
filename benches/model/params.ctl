* Raw figures for the model's parameters, sourced after tran. The deck sets period and current, and
* drives channel 0 as the winner. Every time is from the clock edge that opens the window, and the
* crossing is the winner's fg reaching the probe's trip point.
let vhalf = v(vdd_core)[0] / 2
let t_from = period/2 - 10n

* trip point from the harness's probe, whose fg takes a slow ramp
meas tran t_probe when v(probe_out)=$&vhalf rise=1
meas tran v_trip find v(ramp) at=$&t_probe

* edges
meas tran t_clk when v(clk)=$&vhalf rise=1 td=$&t_from
meas tran t_release when v(xdut.steer_b)=$&vhalf rise=1 td=$&t_clk
meas tran t_cross when v(xdut.xch0.fg)=$&v_trip fall=1 td=$&t_release
meas tran t_decided when v(decided)=$&vhalf rise=1 td=$&t_release
meas tran t_stop when v(xdut.steer_b)=$&vhalf fall=1 td=$&t_release

* fg levels
* The start of the ramp is extrapolated from two points early in it, so the reset switch's charge
* injection is taken in.
let t_early = t_release + 20n
let t_late = t_release + 100n
meas tran v_early find v(xdut.xch0.fg) at=$&t_early
meas tran v_late find v(xdut.xch0.fg) at=$&t_late

* the runner-up at the end of the window
let runner = v(win5)
let i_end = length(time) - 1
let runner_won = runner[i_end] gt vhalf

let release_ns = (t_release - t_clk) * 1e9
let cross_ns = (t_cross - t_clk) * 1e9
let decided_ns = (t_decided - t_clk) * 1e9
let stop_ns = (t_stop - t_clk) * 1e9
let current_ua = current * 1e6
echo "current_ua = $&current_ua"
echo "release_ns = $&release_ns"
echo "cross_ns = $&cross_ns"
echo "decided_ns = $&decided_ns"
echo "stop_ns = $&stop_ns"
echo "fg_early_v = $&v_early"
echo "fg_late_v = $&v_late"
echo "fg_trip_v = $&v_trip"
echo "runner_won = $&runner_won"
