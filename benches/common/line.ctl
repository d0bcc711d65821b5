* Input line figures, sourced inside .control after benches/common/judge.ctl, whose vtrip and runner
* vectors they read. The deck sets period and line_cap (all the capacitance on a pin) and, for each
* stepping channel, a figure name in line_names, its pin in line_pins, its mirror diode node in
* line_gates, its window in line_window and its new current in line_current. tested_names and
* tested_window name the windows whose runner-up margins are printed.
let line_step = time[1] - time[0]
let line_total = length(time)

* ngspice has no command that raises an error, so a lookup of a vector that does not exist stands in
* for one. The error voids the run, where a list cut short or a window outside the run would
* otherwise read the wrong levels without a word.
let line_count = length(line_window)
if ($#line_names ne line_count) | ($#line_pins ne line_count) | ($#line_gates ne line_count) | (length(line_current) ne line_count)
  echo "line: the stepping channels' lists differ in length"
  let line_lists_differ = v(line_lists_differ)
end
if $#tested_names ne length(tested_window)
  echo "line: tested_names and tested_window differ in length"
  let line_lists_differ = v(line_lists_differ)
end

* stepping channels
* lack_ns is the charge that the line still takes from the input at the window start, over the new
* current. It is negative on a falling line, whose surplus still flows into the mirror.
let e = 0
while e lt line_count
  let item = e + 1
  let w = line_window[e]
  let t_start = period/2 + w*period
  let i_before = floor((t_start - period/2 - 2n)/line_step)
  let i_open = floor(t_start/line_step)
  let i_final = floor((t_start + period/2 - 2n)/line_step)
  if (i_before lt 0) | (i_final ge line_total)
    echo "line: window $&w of $line_names[$&item] lies outside the run"
    let line_window_outside_run = v(line_window_outside_run)
  else
    let pin = v($line_pins[$&item])
    let gate = v($line_gates[$&item])
    let pin_swing_mv = (pin[i_open] - pin[i_before]) * 1e3
    let pin_left_mv = (pin[i_open] - pin[i_final]) * 1e3
    let g_left_mv = (gate[i_open] - gate[i_final]) * 1e3
    let lack_ns = line_cap * (pin[i_final] - pin[i_open]) / line_current[e] * 1e9
    echo "$line_names[$&item]_pin_swing_mv = $&pin_swing_mv"
    echo "$line_names[$&item]_pin_left_mv = $&pin_left_mv"
    echo "$line_names[$&item]_g_left_mv = $&g_left_mv"
    echo "$line_names[$&item]_lack_ns = $&lack_ns"
  end

* An entry whose net is missing must not print the last entry's levels.
  unlet pin gate pin_swing_mv pin_left_mv g_left_mv lack_ns
  let e = e + 1
end

* runner-up margins of the tested windows
* The worst is taken without a branch, so that a window whose net is missing leaves tested_margin_mv
* unset rather than holding the other windows' worst.
let tested_margin_mv = 9999
let e = 0
while e lt length(tested_window)
  let item = e + 1
  let w = tested_window[e]
  let i_start = floor((period/2 + w*period)/line_step)
  let i_end = floor((w + 1)*period/line_step)
  let previous_mv = tested_margin_mv
  unlet tested_margin_mv
  if (w ge length(runner)) | (i_end ge line_total)
    echo "line: tested window $&w lies outside the run"
    let line_window_outside_run = v(line_window_outside_run)
  else
    let rival = runner[w]
    let k = 0
    foreach net xdut.xch0.fg xdut.xch1.fg xdut.xch2.fg xdut.xch3.fg xdut.xch4.fg xdut.xch5.fg xdut.xch6.fg xdut.xch7.fg
      if k eq rival
        let rival_level = v($net)
      end
      let k = k + 1
    end
    let window_margin_mv = (vecmin(rival_level[i_start,i_end]) - vtrip) * 1e3
    echo "$tested_names[$&item]_margin_mv = $&window_margin_mv"
    let tested_margin_mv = previous_mv + (window_margin_mv - previous_mv) * (window_margin_mv lt previous_mv)
  end
  unlet previous_mv rival_level window_margin_mv
  let e = e + 1
end
echo "tested_margin_mv = $&tested_margin_mv"
