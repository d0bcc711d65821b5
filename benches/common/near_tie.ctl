* Near-tie window reading, sourced inside .control after tran and linearize. The deck sets period, nwin,
* and for each window w the separation tie_sep[w] in %, the channel with the larger input tie_high[w]
* and its rival tie_low[w].
let tie_step = time[1] - time[0]
let tie_total = length(time)
let tie_vdd = v(vdd_core)[0]
let tie_half = tie_vdd / 2

* A node counts as off the rails when it is more than 10% of vdd from both.
let rail_band = 0.1 * tie_vdd

* ngspice has no command that raises an error, so a lookup of a vector that does not exist stands in
* for one. It voids the run, where a list cut short would otherwise be read without a word.
if (length(tie_sep) ne nwin) | (length(tie_high) ne nwin) | (length(tie_low) ne nwin)
  echo "near_tie: tie_sep, tie_high and tie_low must each hold nwin entries"
  let near_tie_lists_differ = v(near_tie_lists_differ)
end
if floor((nwin*period + 30n)/tie_step) ge tie_total
  echo "near_tie: the last window's result lies outside the run"
  let near_tie_window_outside_run = v(near_tie_window_outside_run)
end

* off_rail_v is the farthest that any counted node lies from its nearer rail.
let rail_faults = 0
let off_rail_v = 0
let ties = 0
let errors = 0
let runner_out_buf_v = -9
let outcome = vector(nwin)
let w = 0
while w lt nwin
  let t_start = period/2 + w*period
  let t_end = t_start + period/2
  let i_settle = floor((t_start + 20n)/tie_step)
  let i_end = floor(t_end/tie_step)
  let i_sample = floor((t_end - 2n)/tie_step)
  let i_result = floor((t_end + 30n)/tie_step)
  let high = tie_high[w]
  let low = tie_low[w]

* win bits at the end of the window
* Each level is dropped after use, so that a missing net cannot pass on the last one's level.
  let winners = 0
  let high_bit = 0
  let low_bit = 0
  foreach k 0 1 2 3 4 5 6 7
    let level = v(win$k)
    let bit = level[i_sample] gt tie_half
    let winners = winners + bit
    let high_bit = high_bit + bit * ($k eq high)
    let low_bit = low_bit + bit * ($k eq low)
    let from_rail = level[i_sample] - tie_vdd * (level[i_sample] gt tie_half)
    let from_rail = abs(from_rail)
    let rail_faults = rail_faults + (from_rail gt rail_band)
    let off_rail_v = off_rail_v + (from_rail - off_rail_v) * (from_rail gt off_rail_v)
    unlet level bit from_rail
  end

* fb of every channel at the end of the window
  foreach net xdut.fb0 xdut.fb1 xdut.fb2 xdut.fb3 xdut.fb4 xdut.fb5 xdut.fb6 xdut.fb7
    let level = v($net)
    let from_rail = level[i_sample] - tie_vdd * (level[i_sample] gt tie_half)
    let from_rail = abs(from_rail)
    let rail_faults = rail_faults + (from_rail gt rail_band)
    let off_rail_v = off_rail_v + (from_rail - off_rail_v) * (from_rail gt off_rail_v)
    unlet level from_rail
  end

* the controller's multi flag after the falling edge
  let multi_level = v(multi)
  let multi_bit = multi_level[i_result] gt tie_half
  unlet multi_level

* 1: the larger input alone wins, 2: both latch and multi is flagged, 0: anything else
  let single = (winners eq 1) & (high_bit eq 1) & (multi_bit eq 0)
  let flagged = (winners eq 2) & (high_bit eq 1) & (low_bit eq 1) & (multi_bit eq 1)
  let result = single + 2 * flagged
  let outcome[w] = result
  let ties = ties + flagged
  let errors = errors + (result eq 0)

* the rival's out_buf in a window with one winner, the race figure
  let k = 0
  foreach net xdut.xch0.xqfg.out_buf xdut.xch1.xqfg.out_buf xdut.xch2.xqfg.out_buf xdut.xch3.xqfg.out_buf xdut.xch4.xqfg.out_buf xdut.xch5.xqfg.out_buf xdut.xch6.xqfg.out_buf xdut.xch7.xqfg.out_buf
    if k eq low
      let rival_out_buf = v($net)
    end
    let k = k + 1
  end
  let rival_out_buf_v = vecmax(rival_out_buf[i_settle,i_end])
  unlet rival_out_buf
  if single gt 0
    let runner_out_buf_v = runner_out_buf_v + (rival_out_buf_v - runner_out_buf_v) * (rival_out_buf_v gt runner_out_buf_v)
  end

  let separation = tie_sep[w]
  if result eq 1
    echo "near_tie: window $&w, $&separation %: channel $&high alone wins"
  end
  if result eq 2
    echo "near_tie: window $&w, $&separation %: channels $&high and $&low latch, multi flagged"
  end
  if result eq 0
    echo "near_tie: window $&w, $&separation %: no single correct winner and no flagged tie ($&winners win bits high, multi $&multi_bit)"
  end
  echo "window_sep_pct_$&w = $&separation"
  echo "window_outcome_$&w = $&result"
  echo "window_rival_out_buf_v_$&w = $&rival_out_buf_v"
  let w = w + 1
end

* smallest separation from which every larger one ends with the single correct winner
* 999 when even the largest does not.
let worst_failed = -1
let w = 0
while w lt nwin
  if (outcome[w] ne 1) & (tie_sep[w] gt worst_failed)
    let worst_failed = tie_sep[w]
  end
  let w = w + 1
end
let resolved_pct = 999
let w = 0
while w lt nwin
  if (tie_sep[w] gt worst_failed) & (tie_sep[w] lt resolved_pct)
    let resolved_pct = tie_sep[w]
  end
  let w = w + 1
end

echo "rail_faults = $&rail_faults"
echo "off_rail_v = $&off_rail_v"
echo "resolved_pct = $&resolved_pct"
echo "ties = $&ties"
echo "errors = $&errors"
echo "runner_out_buf_v = $&runner_out_buf_v"
