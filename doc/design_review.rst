Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan added the cases
S1 to S5. The first whole circuit was then run at the corners and at the crossings of the specification's
ranges (R9 to R12 and R18), and the plan for the drawn core and the model was read again (R13 to
R17 and R19). The landed core was then run behind a summing line, and the plan for the line buffer was
read (R20 to R26). The core with the line buffer was then run at fast and tt for near-ties, the tbias
line, power-up and the offset of one channel (R31 to R35), and the plan for the offset was read again
(R36). R27 to R30 belong to the k-winner mode, which is not built yet. Each line gives the failing case, its severity, what the design does about it, and the bench or
run that covers it. Benches named here are the decks under ``benches/`` run by ``signoff run
signoff/wta8.toml``. A case marked open is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 30 15

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A plain long-channel CMOS inverter as F carries only 10 to 60 nA at trip at tt and slow, so its
       output takes 20 to 50 ns to move and a runner-up 5% behind latches too.
     - Blocks resolution and pattern
     - F is an NMOS input with a current-limited pfet pull-up. Every whole-circuit deck prints the dead
       time and the runner-up margin, and the lift capacitor kicks losers away from V_trip when steering
       starts.
     - pattern (every corner), resolution, resolution_mismatch; block bench ``benches/blocks/qfg.sp``
   * - R2
     - With a CMOS F at slow, V_trip near 0.55 V makes V_dif 0.85 V and the decision about 470 ns.
     - Blocks decision_time
     - V_trip = V_tn + V_ov of the NMOS input, so V_dif is about 0.67 V at slow.
     - decision at slow; vtrip_v printed by every deck
   * - R3
     - decided taken from the NAND, one gate after fb, reaches the controller before the buffered win
       bits, so valid never rises.
     - Blocks function_typical and decision_time
     - decided is the OR of the buffered win bits followed by a delay of a few ns.
     - rotation with the controller in d_cosim; ``controller`` bench, which registers win on decided
       from the model
   * - R4
     - valid loaded at the falling clock edge arrives 500 ns after the window opens, past the 450 ns limit.
     - Blocks decision_time
     - index and valid are loaded by decided; the result registers keep a frame copy.
     - decision, measured at valid
   * - R5
     - A large C2 kicks the winner's fg about 1 V below ground at fast and drives x below ground.
     - Costs margin (oxide stress, substrate injection)
     - C2 is about 80 fF and C3 carries most of C_eff, so the kick stays under 0.45 V.
     - fg_min_v and x_min_v printed by every whole-circuit deck; ``benches/blocks/qfg.sp``
   * - R6
     - Leaving the dead time out of the mismatch budget makes the 8% row pass all 16 seeds about one time
       in ten at fast.
     - Blocks resolution_mismatch
     - Mirror devices of about 15 um2 at V_ov of 0.25 V or more; dead time printed beside every row.
     - mismatch, 16 seeds at each corner
   * - R7
     - The model's C_eff taken from the hand-written channel misses about 40 fF of extracted wiring and
       the strobe delay, about 12% in all.
     - Costs margin on model_agreement
     - C_eff, V_dif, t_rel, t_inh and t_dead come from a parameter deck on the extracted core at each
       corner (see R15). The model's decision time is within 1.4% of the transistors' at every corner.
     - model_agreement at tt, slow, fast and hot
   * - R8
     - The benches add up to about 40 CPU-minutes, about 50 minutes of CI if run one after another.
     - Minor
     - signoff runs the benches in parallel; no planted fault targets the mismatch bench.
     - CI time recorded in the README
   * - S1
     - The falling clock edge both copies index and valid into the result registers and, through
       precharge, clears them; a late decision meeting that edge can give result_valid with a wrong
       index.
     - Blocks function at slow with weak inputs
     - The result registers take the eight raw win bits and decided at the falling edge, in registers that
       precharge never clears, and decode from that copy. A bit caught half way gives the right index or
       none, never a mixture.
     - rotation and every whole-circuit deck judge result_valid, result_index, none and multi after each
       falling edge; the ``controller`` bench lands decisions 3 and 1 ns before and after the edge
   * - S2
     - decided can trail win by one gate, so the controller may register index and valid before the win
       bits are decoded.
     - Blocks function
     - decided is delayed by a few ns in the strobe, the controller registers the raw win bits on it and
       decodes index and valid from that copy.
     - rotation; the strobe delay is printed by ``benches/blocks/logic.sp``
   * - S3
     - At slow with vpre at 1.0 V, V_dif is only 0.27 V and the pattern's top two channels cross 8 ns
       apart, inside the slow dead time, so two channels latch.
     - Blocks the pattern at a crossing outside CI
     - The lift capacitor from the NAND's lift net to each fg kicks the losers up by tens of mV as soon as
       a winner latches.
     - crossing run at slow with vpre 1.0 V (open, listed)
   * - S4
     - At slow, -40 C and vpre 1.0 V a pfet reset switch with its gate at vss passes only picoamps, so fg
       keeps its old charge across cycles.
     - Blocks the low end of the vpre range at slow
     - fg is reset through a transmission gate, whose nfet conducts at the low end of vpre.
     - ``benches/blocks/qfg.sp`` reset figure; crossing run at slow and vpre 1.0 V (open, listed)
   * - S5
     - Inputs that change at the rising clock edge take about 50 ns to settle on the 0.4 pF input node,
       and the wrong channel can win.
     - Blocks function if the matcher updates at the window start
     - Inputs must be stable from the falling clock edge before the window until valid. The resolution,
       rotation and mismatch benches change their inputs at that edge, the previous winner becoming the
       runner-up, and resolution includes a 2 uA to 0.95 uA step.
     - resolution, rotation, mismatch
   * - R9
     - V_trip falls from about 0.61 V at -40 C to 0.48 V at 125 C, so with vpre 1.4 V, high capacitors
       and a 1.62 V supply on the ff process the decision at 1 uA took 458 ns on the schematic, and no
       locked corner covered it.
     - Blocks decision_time
     - A fourth locked corner, hot (ff, 1.62 V, 125 C, capacitors high, vpre 1.4 V). C_eff came down
       (C3 at 9 units and C1 at 74) and F got a stronger pull-up that is off during precharge. The
       extracted core decides in 404 ns at hot.
     - decision, pattern and mismatch at hot on the extracted core
   * - R10
     - At hot the winner's x and iout reached 0.40 V before its fg crossed V_trip, the mirror left
       saturation, and the fg slope fell by 7% over the ramp.
     - Costs margin on resolution and the model's agreement
     - C1 at 74 units keeps x higher at the crossing. The extracted core gives iout 0.60 V at the
       crossing at hot, 0.1 V or more above the mirror's 0.35 V compliance at every corner. The slope
       still falls by about 3.6% at hot (6.6% before the x reset pfet was lengthened, R21), because x
       drops below the integrating switch's source level and iout then follows x, so the capacitance
       on iout joins C_x. The mirror's own current
       moves by under 1%.
     - every whole-circuit deck prints x_cross_v, iout_cross_v and droop_pct; known answers in
       ``tests/judge.tcl``
   * - R11
     - ``benches/blocks/qfg.sp`` drove the cell through behavioural sources, so its regeneration, kick
       and lift figures were not the circuit's.
     - Costs the model's agreement
     - The block bench drives two channels through the real mirror, steering switches, buffer and
       NAND, with no behavioural source between blocks. The model's parameters will come from decks on
       the extracted core.
     - ``benches/blocks/qfg.sp`` (tregen_ns, kick_v, lift_step_mv)
   * - R12
     - At the crossings the runner-up's fg went up to 28 mV below V_trip with no error, because the
       lift step carried it back before its F regenerated. No figure stated that margin.
     - Costs margin on resolution and pattern
     - Every whole-circuit deck prints the runner-up's highest F output against the first chain stage's
       switching level, and the lift step on the runner-up's fg.
     - runner_out_v, chain_switch_v, out_margin_mv and lift_step_mv in every whole-circuit deck, on the
       extracted core; known answers in ``tests/judge.tcl``
   * - R13
     - Once the rows simulate the extracted core, a slip made in ``cells/`` alone only breaks LVS and
       never reaches the simulator.
     - Blocks the faults check
     - The circuit fault (channel 3's steering gates exchanged) is made in the schematic and in the
       layout script alike, with ``build = "make layout"``, and LVS still matches. The layout fault
       (channel 5's fb via left out) patches the script alone.
     - faults check of ``signoff/wta8.toml`` (function_typical) and ``signoff/wta8_core.toml`` (lvs)
   * - R14
     - Four extra C1 units as the model fault move almost nothing. C_eff = C_fg + C_x (1 + C_fg/C1)
       hardly depends on C1, and a larger C1 leaves x higher at the crossing, so no row fails.
     - Blocks the model fault
     - The model fault gives C3 four units too many in every channel, in the cell and in the layout
       script alike. C_eff grows by about 80 fF and the decision at hot takes 500.5 ns. model_agreement
       follows such a slip and is not the catching row.
     - faults check of ``signoff/wta8.toml`` (``c3_units_extra``, caught by decision_time)
   * - R15
     - Only wta8_core is drawn and it is extracted flat, so a leaf-cell bench sees the schematic and its
       C_eff misses the wiring on x and fg. Parameters taken from the 1 uA decision run would make the
       agreement circular.
     - Blocks model_agreement
     - The parameter deck runs the extracted core with its controller, one channel at 0.5 uA and a
       second 3% below it, on a 2 us clock. The model is compared on the 1 uA decision case and the
       pattern's 1.45 uA winner, which no parameter comes from.
     - model_agreement at tt, slow, fast and hot; ``tests/model.tcl`` for the measurements
   * - R16
     - The decision copy in wta8_ctrl was cleared only by a rising edge of pre. A reset that arrives
       with pre already high gives no such edge, so valid stayed unknown through reset and the first
       window (valid X at 5 ns in the reset test on the old controller).
     - Blocks controller_bench
     - rst_n clears the decision copy as well. The reset test asserts rst_n with a falling edge after
       time zero and again in mid-window, and fails on any unknown output.
     - controller_bench
   * - R17
     - A schematic target of 420 ns at hot left no room for the wiring of the drawn core, about 40 fF on x
       and 17 fF on fg, worth about 50 ns.
     - Blocks decision_time on the extracted core
     - The channel carried these loads while it was resized, and the rows now run on the extracted
       core. The extraction found less than estimated on x and more on fg (52 fF to vss), and 1 fF on
       F's output once F and its first stage were drawn as one cluster.
     - decision at every corner on the extracted core
   * - R18
     - The dead time was 10.5 to 11 ns at tt, against about 6 ns for the 5% row, and a shorter ramp alone
       eats the runner-up's margin.
     - Costs margin on resolution
     - F's pull-up is gated off during precharge, which paid for two L=2.25 pfets in place of two
       L=10 within the power row. The extracted core shows an 8.5 ns dead time and 10.4 mV of margin
       in the 5% case at tt, with the line buffer's trickle in place. Every attempt is recorded in ``doc/failures.rst``.
     - resolution at tt on the extracted core; dead_ns and margin_mv in every whole-circuit deck
   * - R19
     - A template's summing line adds its capacitance to the input. A channel that steps from zero to
       1 uA at the falling clock edge must slew its line to V_GS within the precharge, and with 0.3 pF
       more on every input it lost to a steady 0.95 uA at every corner.
     - Blocks use behind a template matcher
     - Each input has a line buffer, a pfet common-gate stage from the pin to the mirror's diode node g
       with its gate at vss, and a trickle of 20 to 31 nA from vdd into the pin, so the pin swings
       about 0.2 V from zero to 1 uA and g starts from the trickle's level. The datasheet gives the
       largest line capacitance at which the step still wins.
     - input_step at tt, slow, fast and hot on the extracted core; ``make datasheet-sweeps`` (outside
       CI), recorded in the datasheet
   * - R20
     - Steps between nonzero levels behind 1 pF. A channel falling from 2.0 to 0.95 uA still sank more
       than 1 uA when the window opened, and only the lift step saved the runner-up. A channel rising
       from 0.5 to 1.00 uA decided 7.5 ns late.
     - Blocks use behind a template matcher
     - The line buffer, as for R19. The pin then moves only by the buffer's own change of V_SG.
     - input_step, whose windows fall from 2.0 to 0.95 uA, step from zero to 1.00 uA, and rise from
       0.5 to 1.00 uA against a rival falling from 1.00 to 0.95 uA, each behind 1 pF
   * - R21
     - The x reset pfet at L 0.15 leaked 38 to 141 nA into x at ff, 125 C, about 4% of 1 uA at the hot
       crossing, and the hot leakage row cannot see it because x stays at vdd there.
     - Costs decision time and margin at hot and fast
     - The x reset pfet is drawn at L 0.5. The table of every device on x, fg and iout also found the fg
       reset pfet leaking 12 nA into a latched fg at hot, so it is now W=6 L=0.18. The worst device now
       leaks 0.46 nA. The fg slope droop at hot fell from 6.7% to 4.0%. What is left comes from iout,
       which the integrate switch holds near 0.9 V until x falls below it, so iout's own 35 fF then
       discharges with x.
     - off_leakage at fast and hot (``make leakage-table``); droop_pct in the decision and pattern decks
   * - R22
     - No fixed gate level for the buffer gives 0.1 V of V_SD at 2 uA at hot and keeps the pin under
       vdd - 0.35 V at 2 uA at slow and at the sf cold crossing.
     - Costs the source's headroom
     - The gate stays at vss and the buffer enters triode at 2 uA at hot, with 58 mV of V_SD. At 1 uA it
       keeps at least 138 mV at every corner.
     - line_saturation at every corner, line_headroom at slow; the line bench at the sf cold crossing
       (``benches/crossings.toml``)
   * - R23
     - At power-up a line with zero input is charged by the trickle alone and takes tens of
       microseconds to reach its level. A step to 1 uA before that names a wrong winner with no flag.
     - One wrong winner after power-up
     - Open: a warm-up count and a ready output in wta8_ctrl, set from a bench that starts with the lines
       at 0 V, are the next piece of work.
     - open, listed in ``signoff/pending``
   * - R24
     - The plan's budget of 0.15 V of pin swing from zero to 1 uA cannot be met at 125 C, where the
       floor is n U_T ln((1 uA + I_t)/I_t).
     - Blocks the plan's own budget, no row
     - The buffer is judged by the mirrored charge still lacking over the ramp after a step from zero
       behind 1.1 pF: 1.2 ns x I at tt against 3 ns. At hot it lacks 6.0 ns x I against 5 ns, because
       the mirror's diode node settles through 0.5 pF of gates. Only a larger trickle shortens that,
       and the trickle at fast may not exceed 35 nA.
     - line_charge at tt; the stretch row line_charge_hot, open and listed in ``signoff/pending``;
       input_step prints each stepping pin's and g's distance from its level at the window start
   * - R25
     - The trickle shrinks every separation and ramp by I/(I + I_t) and adds its mismatch to the sigma,
       but the plan kept the old dead-time budget.
     - Costs margin on resolution, resolution_mismatch and pattern
     - The trickle is 20.6 nA at hot and 31.3 nA at fast, with a sigma under 0.07% of 1 uA. The budget is
       taken again with I + I_t in the datasheet: it allows 6.5, 9.8, 4.1 and 11.5 ns of dead time at
       tt, slow, fast and hot against 7.0, 11.0, 5.0 and 6.5 ns measured then, so the 8% row held 2.6 to
       2.9 sigma at tt, slow and fast rather than three. With the NAND's wider drivers (R35) the dead
       time is 5.5, 8.5, 4.0 and 5.0 ns and the budget holds three sigma at every corner. All 16 seeds
       pass at every corner.
     - trickle_fast, trickle_mismatch; resolution and resolution_mismatch margins at every corner
   * - R26
     - A C_eff taken from one fg slope at 0.5 uA folds the trickle into C_eff and leaves the model
       about 4% fast at fast.
     - Costs model_agreement
     - The model crosses at C_eff V_dif / (I_k + I_t), and the parameter decks take C_eff and I_t from
       the fg slopes of one channel at 0.25 and 0.5 uA.
     - model_agreement at tt, slow, fast and hot; ``tests/model.tcl``
   * - R31
     - The runner-up's F output against the first chain stage's level misleads as a race figure. In
       input_step's stepping window at fast, F's output passed that level by 16.7 mV for 0.36 ns while
       out_buf peaked at 9.9 mV and fb hardly moved before lift carried the runner-up back.
     - Misreports margin
     - Every whole-circuit deck prints the runner-up's highest out_buf (runner_out_buf_v), the output of
       the second chain stage, and the README and datasheet explain a negative margin by it. It is at
       most 3.4 mV in every row's deck (input_step at fast). The near-tie bench steps one channel
       0.5 to 4% under another at 1 uA: from 1% upward every window ends with the single right winner
       at tt and fast, and at 0.5% both latch and multi is flagged.
     - near_tie and near_tie_outcomes at tt and fast; runner_out_buf_v in every whole-circuit deck; ``tests/judge.tcl``,
       ``tests/near_tie.tcl``
   * - R32
     - The pull-up cut reads fb as high down to about vdd/2, so a runner-up whose fb has fallen about
       0.4 V as lift rises might be left with F's output floating at a middle level (a calculation).
     - A near-tie might end with a middle-level win bit
     - Not met in simulation. The near_tie row counts every win bit and fb that lies more than 10% of
       vdd from both rails 2 ns before each falling edge, and finds none at tt or fast. At the
       boundary between one winner and a flagged tie (1.19% at tt and 1.35% at fast on the core
       before the dead-time cut, found by stepping channel 3 finely in copies of the deck), the
       runner-up reached a rail within 8 ns (tt) and 5 ns (fast) after lift rose. The cut gate is left
       as it is.
     - near_tie (rail_faults, tt and fast)
   * - R33
     - tbias was kicked every frame through 15.7 fF from rst_b and about 8 fF from rst, steer and
       steer_b, about 20 mV at each window start at fast, so the trickle never settled.
     - Costs model accuracy and the trickle's stated figures
     - The trickle pfets stand in a strip under the global lines, beside the input pins, and each gate
       meets the tbias line from below, so no tbias wiring crosses a switching line. The bias block
       stands at the right end, and a W=8 L=8 pfet decouples tbias to vdd. The largest coupling left is
       0.4 fF from each pin, and the excursion over a frame is 0.41, 0.39, 0.48 and 0.48 mV at tt,
       slow, fast and hot.
     - tbias_excursion at every corner
   * - R34
     - R23 measured at power-up: a zero-input pin behind 1.1 pF settles within 1 mV about 58 us after
       vdd's 10 us ramp at tt and 88 us at slow, so about 90 frames can name a wrong winner.
     - One wrong winner for about 90 frames after power-up
     - Open: the warm-up count and the ready output, set from a power-up bench, are the next piece of
       work.
     - open, listed in ``signoff/pending`` (warm_up)
   * - R35
     - The channel's offset (about 1% of 1 uA) and the extracted core's dead time (8.5 ns at tt against
       5.9 ns on the schematic) set the resolution under mismatch. The steering switches at W 0.42
       L 0.3 were put at 0.41% of the offset at tt.
     - Costs the 3% stretch row and the 5% margin under mismatch
     - The steering switches are at L 1. The offset budget (schematic leaf cells, one group's mismatch
       on at a time) gives them 0.176% at tt and 0.232% at fast at L 0.3, and 0.065% and 0.087% at
       L 1, and the channel 0.864% at tt and 1.050% at fast. The dead_time deck found the extracted
       core's extra time in the NAND's fired, waiting and steering nodes and in out_b and out_buf.
       Wider NAND drivers, a free track beside out_b and the second chain stage moved next to the
       last took the dead time from 7.6 to 5.8 ns at tt and from 11.9 to 8.9 ns at slow (4.0 and
       6.1 ns on the schematic in the same windows). The 5% row under mismatch has no error at any
       corner, and the 3% stretch row now has none in its 16 seeds at tt.
     - ``make offset-budget``; the dead_time deck; resolution_5pct_mismatch at every corner;
       resolution_3pct
   * - R36
     - MN at four times the area cannot hold the other rows: W 4 L 2 costs regeneration and the 5% margin
       at tt, and W 2 L 4 leaves V_dif 0.24 V at fast. Three sigma at 3% needs a channel sigma under
       about 0.59%, below the mirror's own share.
     - Blocks a 3% claim at three sigma
     - MN stays at W 2 L 1 (0.535% at tt, 0.780% at fast in the offset budget) and the mirror's bottom
       pair gives 0.587% at tt, so 3% is not claimed at three sigma. A pair is 1.22% at tt, and 3% less
       the dead zone (0.5 to 1%, near_tie) is 1.6 to 2.0 pair sigmas, so about one seed in ten to
       twenty should miss. The 16 seeds of the stretch row all pass, which is a likely outcome of a
       sample that small.
     - resolution_5pct_mismatch; resolution_3pct; the offset budget in the datasheet
   * - R37
     - Behind 1 pF at 125 C: 5% steps both latch with vpre 1.0 V; at fs a step from zero loses to a
       falling rival.
     - Misleads placement
     - None, off locked corners; datasheet states it.
     - no deck; open in ``signoff/pending``
