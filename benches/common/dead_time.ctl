* Dead time along the winner's path, sourced inside .control after tran and linearize. The deck sets
* period, expect[w] (the winner of window w) and path_names, one figure prefix for each window.
* Every time is from the winner's fg crossing V_trip, interpolated between grid points.
let path_step = time[1] - time[0]
let path_total = length(time)
let path_half = v(vdd_core)[0] / 2

if $#path_names ne length(expect)
  echo "dead_time: path_names and expect differ in length"
  let path_lists_differ = v(path_lists_differ)
end

* V_trip and the first chain stage's level from the probe, as the judge takes them
let path_probe_low = v(probe_out) lt path_half
let path_trip_v = v(ramp)[floor(mean(path_probe_low) * path_total)]
let path_probe_out = v(probe_out)
let path_probe_out_b = v(probe_out_b)
let path_chain_high = path_probe_out_b gt path_half
let path_switch = floor(mean(path_chain_high) * path_total)
let path_chain_ok = (path_chain_high[0] gt 0) * (path_switch lt path_total)
let path_at = path_chain_ok * path_switch + 1 - path_chain_ok
let share = (path_probe_out_b[path_at - 1] - path_half) / (path_probe_out_b[path_at - 1] - path_probe_out_b[path_at] + 1 - path_chain_ok)
let path_chain_v = path_probe_out[path_at - 1] + share * (path_probe_out[path_at] - path_probe_out[path_at - 1])
let path_chain_v = path_chain_ok * path_chain_v - 1 + path_chain_ok
echo "path_vtrip_v = $&path_trip_v"
echo "path_chain_v = $&path_chain_v"

* edges in path order, the level each crosses and its sense (1 rising, -1 falling)
let level_fg = path_trip_v
let sense_fg = -1
let level_out = path_chain_v
let sense_out = 1
let level_out_b = path_half
let sense_out_b = -1
let level_out_buf = path_half
let sense_out_buf = 1
let level_fb = path_half
let sense_fb = -1
let level_fired = path_half
let sense_fired = 1
let level_waiting = path_half
let sense_waiting = -1
let level_steer = path_half
let sense_steer = 1
let level_steer_b = path_half
let sense_steer_b = -1
let level_lift = path_half
let sense_lift = 1

let path_dead_ns = 0
let w = 0
while w lt length(expect)
  let item = w + 1
  let want = expect[w]
  let i_from = floor((period/2 + w*period + 20n)/path_step)
  let i_to = floor((w + 1)*period/path_step)
  if i_to ge path_total
    echo "dead_time: window $&w lies outside the run"
    let path_window_outside_run = v(path_window_outside_run)
  end

* A net that is missing in one window must not leave the last window's wave or time behind.
  unlet wave_fg wave_out wave_out_b wave_out_buf wave_fb wave_fired wave_waiting wave_steer wave_steer_b wave_lift
  unlet t_fg t_out t_out_b t_out_buf t_fb t_fired t_waiting t_steer t_steer_b t_lift

* the winner's nets
  let k = 0
  foreach net xdut.xch0.fg xdut.xch1.fg xdut.xch2.fg xdut.xch3.fg xdut.xch4.fg xdut.xch5.fg xdut.xch6.fg xdut.xch7.fg
    if k eq want
      let wave_fg = v($net)
    end
    let k = k + 1
  end
  let k = 0
  foreach net xdut.xch0.xqfg.out xdut.xch1.xqfg.out xdut.xch2.xqfg.out xdut.xch3.xqfg.out xdut.xch4.xqfg.out xdut.xch5.xqfg.out xdut.xch6.xqfg.out xdut.xch7.xqfg.out
    if k eq want
      let wave_out = v($net)
    end
    let k = k + 1
  end
  let k = 0
  foreach net xdut.xch0.xqfg.out_b xdut.xch1.xqfg.out_b xdut.xch2.xqfg.out_b xdut.xch3.xqfg.out_b xdut.xch4.xqfg.out_b xdut.xch5.xqfg.out_b xdut.xch6.xqfg.out_b xdut.xch7.xqfg.out_b
    if k eq want
      let wave_out_b = v($net)
    end
    let k = k + 1
  end
  let k = 0
  foreach net xdut.xch0.xqfg.out_buf xdut.xch1.xqfg.out_buf xdut.xch2.xqfg.out_buf xdut.xch3.xqfg.out_buf xdut.xch4.xqfg.out_buf xdut.xch5.xqfg.out_buf xdut.xch6.xqfg.out_buf xdut.xch7.xqfg.out_buf
    if k eq want
      let wave_out_buf = v($net)
    end
    let k = k + 1
  end
  let k = 0
  foreach net xdut.fb0 xdut.fb1 xdut.fb2 xdut.fb3 xdut.fb4 xdut.fb5 xdut.fb6 xdut.fb7
    if k eq want
      let wave_fb = v($net)
    end
    let k = k + 1
  end

* The NAND takes channels 0 to 3 on fired_low and 4 to 7 on fired_high.
  if want lt 4
    let wave_fired = v(xdut.xnand.fired_low)
  else
    let wave_fired = v(xdut.xnand.fired_high)
  end
  let wave_waiting = v(xdut.xnand.waiting)
  let wave_steer = v(xdut.steer)
  let wave_steer_b = v(xdut.steer_b)
  let wave_lift = v(xdut.lift)

* first crossing of each edge in its own sense after the window settles
* An edge that never crosses in its sense within the window reads 999 ns. The arithmetic has no
* branch, because ngspice takes the else branch of an if on a missing vector without an error.
  foreach edge fg out out_b out_buf fb fired waiting steer steer_b lift
    unlet wave before after hits first found at crossing
    let wave = wave_{$edge}
    let before = sense_{$edge} * (wave[i_from - 1, i_to - 1] - level_{$edge})
    let after = sense_{$edge} * (wave[i_from, i_to] - level_{$edge})
    let hits = (before lt 0) * (after ge 0)
    let first = vecmin(hits * vector(length(hits)) + (1 - hits) * path_total)
    let found = first lt path_total
    let at = first * found
    let crossing = time[i_from + at - 1] - before[at] / (after[at] - before[at] + 1 - found) * path_step
    let t_{$edge} = found * crossing + (1 - found) * 999
  end

  foreach edge out out_b out_buf fb fired waiting steer steer_b lift
    unlet lost path_ns
    let lost = ((t_fg gt 998) + (t_{$edge} gt 998)) gt 0
    let path_ns = (1 - lost) * (t_{$edge} - t_fg) * 1e9 + lost * 999
    echo "$path_names[$&item]_{$edge}_ns = $&path_ns"
  end

* worst window, fg crossing to steer_b
  unlet lost window_dead_ns
  let lost = ((t_fg gt 998) + (t_steer_b gt 998)) gt 0
  let window_dead_ns = (1 - lost) * (t_steer_b - t_fg) * 1e9 + lost * 999
  unlet previous_ns
  let previous_ns = path_dead_ns
  unlet path_dead_ns
  let path_dead_ns = previous_ns + (window_dead_ns - previous_ns) * (window_dead_ns gt previous_ns)
  let w = w + 1
end
echo "path_dead_ns = $&path_dead_ns"
