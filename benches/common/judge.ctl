* Window judge, sourced inside .control after tran and linearize. The deck sets period, nwin, expect[w] (winning channel
* of window w, or -1 for none) and runner[w] (runner-up channel, or -1).
let step = time[1] - time[0]
let vhalf = v(vdd_core)[0] / 2
let total = length(time)

* trip point from the probe
let probe_low = v(probe_out) lt vhalf
let i_trip = floor(mean(probe_low) * total)
let vtrip = v(ramp)[i_trip]

* first chain stage's switching level, from the probe's out where its out_b falls
* out is steep there, so it is interpolated at out_b's crossing of vdd/2.
let probe_out = v(probe_out)
let probe_out_b = v(probe_out_b)
let chain_high = probe_out_b gt vhalf
let i_switch = floor(mean(chain_high) * total)
let chain_switch_v = -1
if (chain_high[0] gt 0) & (i_switch lt total)
  let share = (probe_out_b[i_switch - 1] - vhalf) / (probe_out_b[i_switch - 1] - probe_out_b[i_switch])
  let chain_switch_v = probe_out[i_switch - 1] + share * (probe_out[i_switch] - probe_out[i_switch - 1])
end
let vlift_low = 0.05 * v(vdd_core)[0]
let vlift_high = 0.95 * v(vdd_core)[0]

* per-window figures
let errors = 0
let win_errors = 0
let ctrl_errors = 0
let time_ns = 0
let dead_ns = 0
let margin_mv = 9999
let fg_min_v = 9
let x_min_v = 9
let x_cross_v = 9
let iout_cross_v = 9
let droop_pct = -999
let runner_out_v = -9
let runner_out_buf_v = -9
let out_margin_mv = 9999
let lift_step_mv = 9999
let w = 0
while w lt nwin
  let t_start = period/2 + w*period
  let t_end = t_start + period/2
  let i_start = floor(t_start/step)
  let i_end = floor(t_end/step)
  let i_settle = floor((t_start + 20n)/step)
  let i_sample = floor((t_end - 2n)/step)
  let i_result = floor((t_end + 30n)/step)
  let want = expect[w]
  let rival = runner[w]

* one-hot at the end of the window
  let bad_bits = 0
  let winner = -1
  foreach k 0 1 2 3 4 5 6 7
    let level = v(win$k)
    let bit = level[i_sample] gt vhalf
    let bad_bits = bad_bits + (bit ne (want eq $k))
    if bit gt 0
      let winner = $k
    end
  end

* controller at the end of the window
  let valid_seen = v(valid)
  let idx2 = v(index2)
  let idx1 = v(index1)
  let idx0 = v(index0)
  let valid_bit = valid_seen[i_sample] gt vhalf
  let index_seen = 4*(idx2[i_sample] gt vhalf) + 2*(idx1[i_sample] gt vhalf) + (idx0[i_sample] gt vhalf)
  let want_valid = want ge 0
  let want_index = want * want_valid
  let bad_ctrl = (valid_bit ne want_valid) + (index_seen ne want_index)

* frame results after the falling edge
  let rvalid_seen = v(rvalid)
  let ridx2 = v(rindex2)
  let ridx1 = v(rindex1)
  let ridx0 = v(rindex0)
  let none_seen = v(none)
  let multi_seen = v(multi)
  let rindex_seen = 4*(ridx2[i_result] gt vhalf) + 2*(ridx1[i_result] gt vhalf) + (ridx0[i_result] gt vhalf)
  let bad_ctrl = bad_ctrl + ((rvalid_seen[i_result] gt vhalf) ne want_valid) + (rindex_seen ne want_index)
  let bad_ctrl = bad_ctrl + ((none_seen[i_result] gt vhalf) ne (want lt 0)) + (multi_seen[i_result] gt vhalf)

  let win_errors = win_errors + (bad_bits gt 0)
  let ctrl_errors = ctrl_errors + (bad_ctrl gt 0)
  let errors = errors + ((bad_bits + bad_ctrl) gt 0)

* decision time, dead time and the winner's lowest levels
  if want ge 0
    let window_valid = valid_seen[i_start,i_end]
    let n_wait = mean(window_valid lt vhalf) * length(window_valid)
    let t_decide = n_wait * step * 1e9
    if t_decide gt time_ns
      let time_ns = t_decide
    end
    let k = 0
    foreach net xdut.xch0.fg xdut.xch1.fg xdut.xch2.fg xdut.xch3.fg xdut.xch4.fg xdut.xch5.fg xdut.xch6.fg xdut.xch7.fg
      if k eq want
        let fg_level = v($net)
      end
      let k = k + 1
    end
    let k = 0
    foreach net xdut.xch0.x xdut.xch1.x xdut.xch2.x xdut.xch3.x xdut.xch4.x xdut.xch5.x xdut.xch6.x xdut.xch7.x
      if k eq want
        let x_level = v($net)
      end
      let k = k + 1
    end
    let k = 0
    foreach net xdut.xch0.iout xdut.xch1.iout xdut.xch2.iout xdut.xch3.iout xdut.xch4.iout xdut.xch5.iout xdut.xch6.iout xdut.xch7.iout
      if k eq want
        let iout_level = v($net)
      end
      let k = k + 1
    end
    let fg_window = fg_level[i_start,i_end]
    let x_window = x_level[i_start,i_end]
    let n_above = mean(fg_window gt vtrip) * length(fg_window)
    let steer_window = v(xdut.steer_b)[i_settle,i_end]
    let n_steered = mean(steer_window lt vhalf) * length(steer_window)
    let t_dead = (t_end - n_steered*step - (t_start + n_above*step)) * 1e9
    if n_above ge length(fg_window) - 1
      let t_dead = 999
    end
    if t_dead gt dead_ns
      let dead_ns = t_dead
    end

* x and iout at the last step above V_trip
    let i_cross = i_start + n_above - 1
    if x_level[i_cross] lt x_cross_v
      let x_cross_v = x_level[i_cross]
    end
    if iout_level[i_cross] lt iout_cross_v
      let iout_cross_v = iout_level[i_cross]
    end

* fg slope in the last quarter of the ramp against the first
    let quarter = floor((i_cross - i_settle) / 4)
    let droop = 999
    if quarter gt 1
      let slope_first = fg_level[i_settle] - fg_level[i_settle + quarter]
      let slope_last = fg_level[i_cross - quarter] - fg_level[i_cross]
      if slope_first gt 0
        let droop = (1 - slope_last / slope_first) * 100
      end
    end
    if droop gt droop_pct
      let droop_pct = droop
    end

    if vecmin(fg_window) lt fg_min_v
      let fg_min_v = vecmin(fg_window)
    end
    if vecmin(x_window) lt x_min_v
      let x_min_v = vecmin(x_window)
    end
  end
  if rival ge 0
    let k = 0
    foreach net xdut.xch0.fg xdut.xch1.fg xdut.xch2.fg xdut.xch3.fg xdut.xch4.fg xdut.xch5.fg xdut.xch6.fg xdut.xch7.fg
      if k eq rival
        let rival_level = v($net)
      end
      let k = k + 1
    end
    let rival_window = rival_level[i_start,i_end]
    let rival_margin = (vecmin(rival_window) - vtrip) * 1e3
    if rival_margin lt margin_mv
      let margin_mv = rival_margin
    end

* runner-up's F output against the chain's switching level
    let k = 0
    foreach net xdut.xch0.xqfg.out xdut.xch1.xqfg.out xdut.xch2.xqfg.out xdut.xch3.xqfg.out xdut.xch4.xqfg.out xdut.xch5.xqfg.out xdut.xch6.xqfg.out xdut.xch7.xqfg.out
      if k eq rival
        let rival_out = v($net)
      end
      let k = k + 1
    end
    let rival_out_max = vecmax(rival_out[i_settle,i_end])
    if rival_out_max gt runner_out_v
      let runner_out_v = rival_out_max
    end
    let out_margin = (chain_switch_v - rival_out_max) * 1e3
    if out_margin lt out_margin_mv
      let out_margin_mv = out_margin
    end

* runner-up's out_buf, the race figure
    let k = 0
    foreach net xdut.xch0.xqfg.out_buf xdut.xch1.xqfg.out_buf xdut.xch2.xqfg.out_buf xdut.xch3.xqfg.out_buf xdut.xch4.xqfg.out_buf xdut.xch5.xqfg.out_buf xdut.xch6.xqfg.out_buf xdut.xch7.xqfg.out_buf
      if k eq rival
        let rival_out_buf = v($net)
      end
      let k = k + 1
    end
    let rival_out_buf_max = vecmax(rival_out_buf[i_settle,i_end])
    if rival_out_buf_max gt runner_out_buf_v
      let runner_out_buf_v = rival_out_buf_max
    end

* lift step on the runner-up's fg, across lift's rising edge
    let lift_window = v(xdut.lift)[i_settle,i_end]
    let n_lift_low = mean(lift_window lt vlift_low) * length(lift_window)
    let n_lift_rising = mean(lift_window lt vlift_high) * length(lift_window)
    let lift_step = -999
    if (lift_window[0] lt vlift_low) & (n_lift_rising lt length(lift_window)) & (n_lift_low gt 0)
      let lift_step = (rival_level[i_settle + n_lift_rising] - rival_level[i_settle + n_lift_low - 1]) * 1e3
    end
    if lift_step lt lift_step_mv
      let lift_step_mv = lift_step
    end
  end
  let w = w + 1
end

let vtrip_v = vtrip
let index = index_seen
echo "winner = $&winner"
echo "index = $&index"
echo "time_ns = $&time_ns"
echo "errors = $&errors"
echo "win_errors = $&win_errors"
echo "ctrl_errors = $&ctrl_errors"
echo "vtrip_v = $&vtrip_v"
echo "dead_ns = $&dead_ns"
echo "margin_mv = $&margin_mv"
echo "fg_min_v = $&fg_min_v"
echo "x_min_v = $&x_min_v"
echo "x_cross_v = $&x_cross_v"
echo "iout_cross_v = $&iout_cross_v"
echo "droop_pct = $&droop_pct"
echo "chain_switch_v = $&chain_switch_v"
echo "runner_out_v = $&runner_out_v"
echo "out_margin_mv = $&out_margin_mv"
echo "runner_out_buf_v = $&runner_out_buf_v"
echo "lift_step_mv = $&lift_step_mv"
