Design failures
===============

Each note gives what failed while the first whole circuit was built, its cause and the fix. Figures are
schematic simulations from the bench named.

QFG regeneration too slow
  The first trip inverter, with a W=2 L=4 input, took 27 ns from the fg crossing to fb at tt
  (``benches/blocks/qfg.sp``). While fg is above trip, out sits in the input device's triode region and
  the Miller charge of the long gate loads it. The input is now L=1 and the first chain stage is
  current-starved, which gives 12.7 ns. The rest is set by the ramp: at 2.5 mV/ns the net current on out
  grows with a time constant of about 18 ns, so 4 ns is out of reach at 0.5 uA. The lift capacitor covers
  the difference by kicking the losers up about 90 mV once steering starts.

fg reset stalls at slow, -40 C and vpre 1.0 V
  With its well at vdd the fg reset pfet stayed in weak inversion and fg stopped 110 mV below vpre after
  400 ns. The pfet now sits in a well tied to vpre, beside an nfet for the low end of the range, and fg
  settles within 0.01 mV.

Level-shift diode in the trip inverter
  A diode in the input device's drain raised out's resting level to about 0.6 V, at the first stage's
  threshold, so that stage sat half on. It was removed.

Mirror gain spread
  Bottom devices of W=1.4 L=10 (44 um2 in all) gave 1.0% gain sigma at tt in 200 samples
  (``benches/blocks/mirror.sp``). They are now W=2 L=15, for 0.66% at tt and 0.80% at slow, and the
  mirror is 76 um2 in all.

Start-of-integration step on x
  Minimum-length steering switches gave a step on x with 1.5 mV sigma and up to 4.7 mV, from the
  threshold mismatch between the two switches. L=0.3 halves it.

Mirror overdrive at slow
  Holding V_ov at 0.25 V at slow pushed it to 0.40 V at fast and the fast compliance error to -1.15%.
  V_ov is 0.26 V at tt and 0.21 V at slow.

Strobe delay tail
  Long devices of L=4 on both sides of the strobe delay gave 6.1 ns at tt and 12 ns on the falling edge
  (``benches/blocks/logic.sp``). The delay pfets are now L=2.

steer dip at slow
  steer dipped by 150 mV at slow when fb rose at precharge, because the waiting nfet at the top of the
  stack took charge from a discharged node. It was moved to the foot of the stack.

Hot leakage of the logic
  The NAND, strobe and buffer drew 5.9 uA at fast and 125 C, almost all through off L=0.15 pfets. Every
  pfet in those blocks is now L=0.18 or longer, for 0.2 uA.

Co-simulation time reversal
  With a 100 ps output delay on the controller in d_cosim, the 2 MHz pattern stopped with "time reversal
  in Icarus Shim VPI" just after a falling clock edge. Icarus cannot step back when ngspice rejects a
  time step after the controller has moved on. The controller now has a 1 ns output delay, and every
  deck ran without the error.

Bench expectations written as ranges
  The power and leakage decks built their expected winner from ``vector(n) + k``, which counts up, so
  the power deck reported two errors in windows that the waveforms show correct. They use
  ``vector(n)*0 + k`` now.

Hot corner over its limit
  With the fourth corner (ff, 1.62 V, 125 C, capacitors high, vpre 1.4 V) and the wire loads that the
  drawn core was expected to add (40 fF on x, 17 fF on fg), the decision deck at hot gave no decision by
  500 ns: x fell to 0.40 V, the mirror's output followed it, and the ramp slowed. At tt the same loads
  gave 302 ns, an 11 ns dead time and 8.6 mV of runner-up margin in the 5% case. V_trip falls by about
  0.1 V from slow to hot, so V_dif and the ramp are largest there. Each attempt below was a copy of the
  deck that ``signoff sim signoff/wta8.toml BENCH --corner C`` writes, with the QFG cell replaced,
  run with ``ngspice -b``, schematic with the estimated loads.

  1. C1 74 and C3 8 units with the pull-up of F as two L=5: hot 375.5 ns, resolution at tt with a
     7.5 ns dead time and 10.7 mV of margin. The ramp is short enough, the dead time is not.
  2. The starve pfet of the first chain stage at L=16 in place of 8: the stage's switching level fell
     only 30 mV (0.69 to 0.66 V), dead time 7.5 ns, margin 10.4 mV. Dropped.
  3. The first chain stage's nfet at W=0.84: dead time 8 ns, margin 8.8 mV. Its gate adds more load on
     F's output than its lower switching level saves. Dropped.
  4. F's input at W=1 L=2 in place of W=2 L=1, to raise V_ov and cut V_trip's drift with temperature:
     the drift went from 96 to 104 mV, hot 348 ns, but V_dif fell at tt and the margin with it (3.8 mV,
     dead time 8 ns). Dropped. No sizing of F was found that cuts the drift.
  5. The pull-up of F as two L=4 (kept): hot 368.5 ns, resolution at tt with a 6.5 ns dead time and
     11.0 mV of margin, core power 35.6 uW at tt. F's output carries about 2.8 fF, and slewing it by
     about 0.4 V is most of what is left of the dead time.
  6. The second chain pfet at W=0.84 or W=2 in place of 1.26: no change (6.5 ns, 11.0 and 10.9 mV).
  7. The pull-up as two L=3.5: hot 364 ns, 6.5 ns, 11.6 mV, but 38.5 uW against the 40 uW row.
     Dropped.
  8. C1 at 66 or 84 units with attempt 5: hot 369.5 or 367 ns, iout at the crossing 0.555 or 0.595 V.
     C1 hardly moves the decision time, so 74 units stay for the headroom of iout.

Dead time of the first drawn core
  The first drawn core gave each device its own guard ring and ran the global lines along the row's
  bottom on a 1.6 um pitch. Extracted, F's output carried 5.5 fF of wiring against about 3 fF of
  devices, steer, steer_b and lift 163 to 182 fF each, and fb 65 to 105 fF. The pattern deck still had
  no error, but the dead time grew from 7.5 to 10.5 ns on the schematic to 18.5 to 34.5 ns, and the
  runner-up's margin went negative at tt, slow and fast. F, its pull-up and the first chain stage are
  now one cluster with one well and shared taps, so out runs on li with 1.0 fF. The NAND stands between
  channels 3 and 4, fb k and fb 7-k share a line, every global line stops at its last tap, steer and
  steer_b are spaced 8 um apart and lift runs along the top of the arrays. steer and steer_b now carry
  about 110 fF and lift 84 fF (``make layout-caps`` and the extracted netlist).

fg's parasitic to vss on the drawn core
  The channel carried an estimate of 17 fF from fg to vss, but the extraction gives about 57 fF: about
  33 fF from the met3 plate's area and edge to the substrate and about 13 fF from the edge coupling of
  C3's top plates. Tightening the unit pitch to 4.8 x 3.9 um and trimming the plate to the outer units
  brought it to 52 fF. The rest is set by the unit size and count, so C3 was sized against the
  extracted figure instead.

Runner-up margin on the extracted core
  On the extracted core the 5% resolution deck at tt gave a 10.5 ns dead time and only 6.5 mV of
  runner-up margin, the decision deck took 421.5 ns at hot, and the core drew 39.5 uW at tt. About
  20 uW of that was F's pull-up, which ran through MN during precharge as well. The upper pull-up
  pfet MP2 now takes its gate from rst, so F draws nothing while fg sits at vpre, and the current
  saved pays for a stronger pull-up.

  F's output lags its static level by about C_out over the output conductance of MN and the
  pull-up, 6.6 ns with the old pull-up, and both scale with the pull-up current. The runner-up's
  lowest fg comes when the winner's fb falls, because the winner's kick pulls every fg down by
  about 1 mV through lift and the lift step follows within about 1 ns. A faster NAND therefore
  shortens the dead time without helping the margin. The deck's 0.5 ns step scatters the margin by
  about 0.5 mV, and the same runs with 50 ps steps read about 1 mV higher.

  The trip probe now takes its ramp straight on fg, with rst low so that its pull-up is on. Held in
  reset as before, it followed the ramp through the fg reset nfet, which is weak at slow and -40 C, and
  lagged by about 35 mV. With the old sizes it read V_trip at slow as 0.634 V where its DC transfer
  gives 0.670 V, so the slow pattern figures (5.5 ns, 58.1 mV) were too kind by about that much. The
  rewired probe reads 8 mV under the DC value, which is F's own lag on the ramp. At tt the two agree
  within 0.3 mV.

  Each attempt below edited the device lines of the extracted netlist that ``signoff sim
  signoff/wta8.toml BENCH --corner C`` writes and ran the copy with ``ngspice -b`` and the same
  ``.spiceinit``. Figures are the resolution deck at tt unless marked. The kept sizes were then drawn,
  extracted and run with ``signoff sim``.

  1. MP2's gate on rst, sizes unchanged: 10.5 ns, 6.7 mV, decision at tt 255 ns, 29.6 uW. Kept.
  2. With the pull-up as two L=3: 9 ns, 8.5 mV, 32.8 uW.
  3. Two L=2.5: 8.5 ns, 9.3 mV, hot 404.5 ns, 35.3 uW.
  4. Two L=2: 8 ns, 10.3 mV, hot 396 ns, but 38.8 uW against the 40 uW row. Dropped.
  5. Two W=0.84 L=5, about the current of two L=3: 9.5 ns, 7.5 mV. The wider drains load out.
     Dropped.
  6. MN at W=4 L=0.5 with two L=3: V_trip 37 mV lower, 9.5 ns, 8.9 mV, decision at tt 264 ns. With
     two L=4 it gave 11 ns and 6.1 mV. The larger drain and overlap on out cost more than the extra
     gm gives, and the hot ramp grows. Dropped.
  7. The NAND drivers stronger with attempt 3 (input pfets W=1, M35 and M40 W=4): 7.5 ns, 9.2 mV.
     M17 and M18 at W=2 and M21 at W=6 on top changed nothing. Dropped, for the reason above.
  8. The lift pull-down M22 at W=4, against the dip at the winner's kick: 10.9 mV against 10.5 mV,
     within the scatter. Dropped.
  9. A pull-up that weakens once steering starts (MP2 an L=0.5 switch on rst, then an L=4 pfet
     bypassed by an L=0.5 pfet on lift, then MP1): 10.0 mV at 35.2 uW with MP1 at L=2.5, 11.3 mV at
     39.2 uW with L=1.5. Dropped, because attempt 10 gives more margin for the power.
  10. MP1's gate on lift, so that no channel draws the full current once steering starts, and a keeper
      (W=0.42 L=16, gate on rst) from vdd to out for the winner: 10.5 mV at 33.1 uW and hot 388.5 ns
      with two L=2, 10.7 mV at 35.3 uW and hot 378 ns with two L=1.5. The ramp could then take two
      more C3 units. Not drawn, because it brings lift into the trip cluster and needs a 16 um keeper
      on out's diffusion. It is the next step if more margin is needed.
  11. C3 at 9 units to spend the hot-corner room: 10.1 mV, hot 425 ns and 35.2 uW with two L=2.5,
      10.5 mV, hot 421 ns and 36.8 uW with two L=2.25. The latter is kept and gives 10.5 mV, 423 ns
      and 37.0 uW when drawn.

Model's trip point taken at mid-rail
  The first parameter deck took V_trip as the winner's fg where F's output crosses vdd/2. F's output
  only gets there once fb has fallen and C2 has kicked fg down, so at tt it read 0.27 V, V_dif 0.96 V
  and C_eff 237 fF (``signoff sim signoff/wta8.toml model``). The decision time still agreed, because
  the product C_eff V_dif is what the ramp measures. V_trip now comes from the harness's trip probe
  under its slow ramp, as in every whole-circuit deck, and the crossing is the winner's fg reaching
  it: 0.663 V, C_eff 401 fF and t_inh 14.4 ns at tt.

Trickle bias at L = 20
  The bias branch's nfet stack was first drawn as five W=0.42 L=20 devices. At slow (ss, -40 C) ngspice
  found no operating point for it, even with gmin and source stepping, while L=19 converges at every
  corner. The stack is now six L=19 devices, which also brings the branch under 1 uW at tt (0.82 uW,
  ``signoff sim signoff/wta8.toml line``, schematic leaf cells).

Trickle ratio off by the narrow-width effect
  With the trickle at W=0.42 and the bias diode at W=4.2 (both L=8), the trickle carried a quarter of
  the diode's current rather than a tenth, because the narrow pfet has the lower threshold. The
  trickle is now W=1 L=16 and the diode W=12 L=4, and the ratio was set by simulation at each corner:
  29.3 nA at tt, 22.7 nA at slow, 31.3 nA at fast and 20.6 nA at hot (``line`` bench).

Lacking charge of a step from zero at hot
  A step from 0 to 1 uA behind 1.1 pF, 500 ns before the window, still lacks 6.0 ns x I of mirrored
  charge over the ramp at hot, against a budget of 5 ns (1.2 ns at tt against 3 ns). The line itself
  is within 1.4 mV of its level when the window opens. The shortfall is the mirror's diode node g,
  which still has 11.5 mV to go and settles with about 76 ns through the 0.5 pF of the mirror's
  gates. g starts from the trickle's level, so only a larger trickle shortens it, and the trickle at
  fast may not exceed 35 nA. The bias scales the trickle by 1.50 from 1.62 to 1.98 V at 125 C, so the
  two budgets cannot both be met. Attempts, each with ``signoff sim`` of the line bench at hot and
  fast (schematic leaf cells):

  1. Diode W=12 L=4: 20.6 nA at hot and 31.3 nA at fast, 6.04 ns at hot. Kept.
  2. Diode W=9 L=4: 25.4 nA at hot, 4.90 ns, but 38.4 nA at fast. Dropped.
  3. The buffer at W=16 and W=24 to shrink the pin's swing: 5.61 and 6.08 ns at hot, with V_SD at 1 uA
     down to 105 and 86 mV. Dropped.
  4. Other diode shapes, to compress the supply dependence (W=3 L=1, W=1.2 L=0.5, W=20 L=8,
     W=0.8 L=0.5): fast over hot from 1.50 to 1.70, no better than attempt 1. Dropped.

  The stretch row line_charge_hot keeps the figure in view, and signoff/pending lists it. The
  input_step row, which steps a channel from zero against a steady 0.95 uA behind 1 pF at every
  corner, is met.

fg reset pfet leaking into a latched fg
  At L=0.15 the fg reset pfet (W=4) leaked 12 nA into a latched winner's fg at hot (fg 0.1 V, vpre
  1.4 V, its gate 0.22 V above its source), 1.2% of 1 uA (``make leakage-table``). At W=8 L=0.5 it
  leaked 0.47 nA, but the longer device's threshold left fg 177 mV short of vpre after 400 ns at ss with
  low capacitors and vpre 1.0 V (``benches/crossings.toml`` qfg at ss_lowcap); W=6 L=0.25 left 73 mV.
  It is now W=6 L=0.18: 0.46 nA at hot and 0.03 mV of reset error at that crossing.

Neighbouring fb lines
  On the first redrawn core the input_step deck at tt gave 1.2 mV of margin to a runner-up that stood
  just left of the winner, against 11 mV for a runner-up in the other group of four (extracted core).
  The fb lines ran side by side along the bottom and through the NAND, 8.2 fF from one to the next, so a
  winner's falling fb pulled its neighbour's fb down and, through C2, that runner-up's fg by about
  10 mV. vpre, rst and rst_b now lie between the fb lines, and the NAND's tracks and risers take twice
  the usual pitch. The coupling is now 3 to 4.5 fF, and the margins at tt are 7.0, 7.3 and 4.6 mV
  in the falling, stepping and rising windows (``signoff sim signoff/wta8.toml input_step``).

A window lost in a co-simulated run
  The first run of the near_tie deck at fast, made beside its tt run (``signoff sim signoff/wta8.toml
  near_tie --corner tt,fast -j 2``), ended window 0 with no win bit high and no multi flag, and the
  rival's out_buf never left its resting level, which points to a window in which the core never
  integrated. Three later runs of the same deck and extracted netlist, two of them beside a tt run,
  gave a flagged tie there and about 700 more time steps. The cause was not found, and that run kept no
  waveforms. The deck counts such a window as an error, so a repeat should be rerun with its waveforms
  written.

Steering lines moved apart
  On the extracted core with the steering switches at L 1, the dead time was 7.6 ns at tt against
  4.0 ns on the schematic (``signoff sim signoff/wta8.toml dead_time``), and 2.6 ns of the extracted
  figure lay between fb and steer_b. steer and steer_b each carry about 140 fF of wiring, 23 fF of it
  between the two. Two moves of the global lines were tried, each drawn and extracted with
  ``signoff extract signoff/wta8_core.toml wta8_core``:

  1. steer 16 um above steer_b in place of 8 um: the coupling between them fell only from 23.1 to
     20.8 fF, and each line gained about 9 fF to vss through the longer gate risers (steer 138 to
     145 fF, steer_b 140 to 148 fF). Most of the coupling lies where a channel's two gate risers and
     the NAND's own tracks run side by side, not along the lines. Dropped.
  2. steer_b 8 um above lift in place of 4 um: its coupling to lift fell from 10.3 to 5.5 fF and its
     capacitance to vss grew by about as much (141 fF in all). lift rises while steer_b falls, so the
     saving is about 5 fF of effective load out of about 180 fF, for 4 um more height. Dropped.

  The lines' load is mostly their length over the substrate, so the NAND's drivers were widened
  instead: the fired pull-ups to W 2, the waiting pull-downs to W 2 and the steer and steer_b drivers
  to W 6.

tbias kicked by the switching lines
  The extracted core put 15.7 fF from rst_b on tbias, 3.2 fF from each of rst and steer and 1.9 fF from
  steer_b, and a tbias deck (``signoff sim signoff/wta8.toml tbias``, extracted core) measured 14 to
  15 mV of excursion over a frame at tt and fast. Each attempt was drawn, extracted with ``signoff
  extract signoff/wta8_core.toml wta8_core`` and, where it helped, run again:

  1. The tbias riser beside the vss riser, away from the rst_b riser. The rst_b coupling fell to
     0.7 fF, but steer's rose to 3.6 fF and the excursion stayed at 14.3 mV at tt. Dropped.
  2. The bias block at the right end of the row, past the strobe: steer's coupling fell only to 3.3 fF,
     0.4 fF in each channel. Kept.
  3. With every wiring capacitance on tbias set to zero in a copy of the extracted netlist (supplies
     left), the excursion fell to 0.27 mV, so the wiring alone carried the kicks. The riser crossed
     all 24 global lines in every channel, and the channel's tbias track crossed both steering gate
     risers.
  4. The trickle pfets moved into a strip under the global lines, beside the input pins, where each
     gate meets the tbias line from below, so no tbias wiring crosses a switching line. The largest
     couplings left are 0.4 fF from each pin. The excursion fell to 0.55 mV at tt and 0.64 mV at fast.
     Kept, with a W=8 L=8 pfet from tbias to vdd as decoupling.

Controller outputs that changed from run to run
  The dead_time deck (0.05 ns step) at slow reported two controller errors, one a window: after the
  falling edge result_valid was high but result_index read 0 and 4 where 2 and 6 were due, while the
  live index, valid and the win bits were right. Three runs while other benches loaded the machine
  gave the same, the schematic gave none, and CI's first run of this change then failed input_step at
  tt and fast with three controller errors each, although every analog figure of those runs matched an
  earlier passing run to the last digit and the deck passed ten times more when run again. The decks
  ran the controller in Icarus through ngspice's ivlng shim, which steps libvvp in a thread of its own.
  The decks now run the controller as a Verilator model in d_cosim (``make cosim`` builds it with
  ngspice's vlnggen script), a single-threaded shim. With it the dead_time deck at slow, run beside
  the whole ``signoff run``, has no error. The near_tie window lost at fast (above) was met under
  Icarus too. The controller bench and the model bench still run the controller in Icarus, without
  d_cosim.
