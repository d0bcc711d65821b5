Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan added the cases
S1 to S5. Each line gives the failing case, its severity, what the design does about it, and the bench or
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
     - rotation with the controller in d_cosim; controller bench (not built yet)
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
     - C_eff, V_dif and t_inh are to come from block benches on the simulated netlist.
     - model_agreement (not built yet)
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
       falling edge; a bench with a late decision on the edge is not built yet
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
