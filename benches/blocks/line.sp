wta8_line and wta8_bias block bench
.option num_threads=1

Vdd vdd 0 {vdd}
Vbias_supply vdd_bias 0 {vdd}
Xbias tbias vdd_bias 0 wta8_bias

* levels against input current, Norton source, mirror output held at 0.9 V
Iin 0 pin dc 0
Rpin pin 0 100meg
Xline pin g tbias vdd 0 wta8_line
Xmirror g iout 0 wta8_mirror
Vout iout 0 0.9

* the eight trickles on one bias, each pin held at 0.9 V with its buffer shorted
Vt0 t0 0 0.9
Xt0 t0 t0 tbias vdd 0 wta8_line
Vt1 t1 0 0.9
Xt1 t1 t1 tbias vdd 0 wta8_line
Vt2 t2 0 0.9
Xt2 t2 t2 tbias vdd 0 wta8_line
Vt3 t3 0 0.9
Xt3 t3 t3 tbias vdd 0 wta8_line
Vt4 t4 0 0.9
Xt4 t4 t4 tbias vdd 0 wta8_line
Vt5 t5 0 0.9
Xt5 t5 t5 tbias vdd 0 wta8_line
Vt6 t6 0 0.9
Xt6 t6 t6 tbias vdd 0 wta8_line
Vt7 t7 0 0.9
Xt7 t7 t7 tbias vdd 0 wta8_line

* step from zero to 1 uA behind the line, 500 ns before the window opens
.param t_step=10n t_open=510n t_ramp=450n
.csparam t_step={t_step}
.csparam t_open={t_open}
.csparam t_ramp={t_ramp}
Istep 0 line pwl(0 0 {t_step} 0 {t_step + 1n} 1u)
Rline line 0 100meg
Cline line 0 1.1p
Xline_step line g_step tbias vdd 0 wta8_line
Xmirror_step g_step iout_step 0 wta8_mirror
Vout_step iout_step 0 0.9

.control
set num_threads=1

* levels
dc Iin 0 2.1u 0.05u
let vsd = v(pin) - v(g)
meas dc pin_0ua_v find v(pin) at=0
meas dc pin_1ua_v find v(pin) at=1u
meas dc pin_2ua_v find v(pin) at=2u
meas dc vsd_1ua find vsd at=1u
meas dc vsd_2ua find vsd at=2u
meas dc g_0ua_v find v(g) at=0
meas dc g_1ua_v find v(g) at=1u
meas dc iout_1ua find i(vout) at=1u
let vsd_1ua_mv = vsd_1ua * 1e3
let vsd_2ua_mv = vsd_2ua * 1e3
let headroom_mv = (v(vdd)[0] - 0.35 - pin_2ua_v) * 1e3
let bias_uw = -i(vbias_supply)[0] * v(vdd)[0] * 1e6
echo "vsd_1ua_mv = $&vsd_1ua_mv"
echo "vsd_2ua_mv = $&vsd_2ua_mv"
echo "headroom_mv = $&headroom_mv"
echo "bias_uw = $&bias_uw"

* trickles
let trickle = vector(8)
let k = 0
foreach source vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7
  let trickle[k] = i($source)[0]
  let k = k + 1
end
let trickle_mean = mean(trickle)
let trickle_na = trickle_mean * 1e9
let spread = trickle - trickle_mean
let trickle_sigma_pct = sqrt(mean(spread * spread) * 8 / 7) / 1u * 100
echo "trickle_na = $&trickle_na"
echo "trickle_sigma_pct = $&trickle_sigma_pct"

* charge still lacking over the ramp after a step from zero
* The steady output at 1 uA comes from the same mirror at the same drain level, so only the line's
* settling is counted.
tran 0.5n 1u
linearize
let step = time[1] - time[0]
let i_open = floor(t_open / step)
let i_end = floor((t_open + t_ramp) / step)
let shortfall = i(vout_step) - dc1.iout_1ua
let window = shortfall[i_open,i_end]
let lack_ns = mean(window) * length(window) * step / 1u * 1e9
let pin_swing_mv = (v(line)[i_open] - v(line)[floor(t_step / step)]) * 1e3
let pin_left_mv = (v(line)[i_open] - v(line)[length(time) - 1]) * 1e3
echo "lack_ns = $&lack_ns"
echo "pin_swing_mv = $&pin_swing_mv"
echo "pin_left_mv = $&pin_left_mv"
.endc
.end
