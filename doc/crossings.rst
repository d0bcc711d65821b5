Crossings
=========

The four locked corners cover the extremes that the rows are judged at. The specification's ranges
(process, 1.62 to 1.98 V, -40 to 125 C, vpre 1.0 to 1.4 V, passives against transistors) also cross in
ways that no locked corner reaches, so each block's shortest bench and the three whole-circuit decks
that carry a margin were run once at each crossing below, outside CI. The crossings are corners of
``benches/crossings.toml``, which includes ``signoff/wta8.toml``, and one command made every figure on
this page::

    make crossings

which runs ``signoff sim benches/crossings.toml mirror qfg logic pattern resolution decision --corner
...`` over all nine crossings and keeps its output in build/crossings.log. The block benches
(``benches/blocks/``) simulate the schematic leaf cells. The pattern, resolution and decision decks
simulate the extracted core, as the rows do. The Whole circuit and Blocks tables come from the core as
drawn now, with the steering switches at L 1, the NAND's wider drivers and the trickle pfets under the
global lines.

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 8 8 8 40

   * - Crossing
     - Process
     - Supply (V)
     - Temp (C)
     - Passives
     - vpre (V)
     - Why
   * - ss_lowcap
     - ss
     - 1.62
     - -40
     - low
     - 1.0
     - the shortest ramp against the slowest logic
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - 1.0
     - fast transistors, cold
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 125
     - low
     - 1.0
     - fast and hot at the low supply
   * - sf_cold, fs_cold
     - sf, fs
     - 1.62
     - -40
     - high
     - 1.4
     - skewed processes with the least headroom
   * - sf_hot, fs_hot
     - sf, fs
     - 1.62
     - 125
     - high
     - 1.4
     - skewed processes with the longest ramp
   * - tt_vpre_low, tt_vpre_high
     - tt
     - 1.8
     - 27
     - typical
     - 1.0, 1.4
     - both ends of the precharge range

Whole circuit
-------------

No deck gave an error at any crossing, so every row that these decks carry (pattern, resolution and
decision_time) holds there too. Margins are the worst window of the deck.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pattern: margin (mV), dead (ns)
     - resolution 5%: margin (mV), dead (ns)
     - decision (ns)
     - iout at crossing (V)
   * - ss_lowcap
     - -1.4, 8.5
     - -9.8, 10
     - 146
     - 0.66
   * - ff_cold
     - 11.2, 4
     - 1.5, 4
     - 121
     - 1.03
   * - ff_hot_low_supply
     - 16.8, 6.5
     - 2.3, 7
     - 179.5
     - 0.76
   * - sf_cold
     - 47.9, 6.5
     - 19.4, 8.5
     - 377
     - 0.63
   * - sf_hot
     - 56.7, 6
     - 25.1, 7
     - 421.5
     - 0.52
   * - fs_cold
     - 39.1, 7.5
     - 14.2, 9.5
     - 336.5
     - 0.63
   * - fs_hot
     - 47.2, 7.5
     - 18.4, 9
     - 384.5
     - 0.58
   * - tt_vpre_low
     - 11.6, 6
     - 0.7, 7
     - 161.5
     - 0.86
   * - tt_vpre_high
     - 46.7, 5.5
     - 19.8, 6.5
     - 320.5
     - 0.80

The longest decision is 421.5 ns at sf_hot, within the 450 ns of the specification. The winner's iout
stays at least 0.17 V above the mirror's 0.35 V compliance at every crossing. With vpre at 1.0 V the
5% case keeps little or no margin above V_trip (-9.8 mV at ss_lowcap, 0.7 mV at tt_vpre_low), and the
lift step carries the runner-up back before it regenerates: its F output stays at least 246 mV under
the first chain stage's switching level, and its out_buf (the race figure) rises by at most 2.3 mV, at
every crossing. The 5% row is set at the typical corner with vpre 1.2 V, where the margin is 10.7 mV,
so this is a property of the low end of the vpre range rather than a missed row. A designer who runs the block at vpre 1.0 V should expect its resolution to sit
nearer 8% than 5%. Behind 1 pF of line at 125 C with vpre 1.0 V it can fail at 5%, though the input_step
row holds at the fast corner (1.98 V): the input_step deck at ff_hot_low_supply (``signoff sim
benches/crossings.toml input_step --corner ff_hot_low_supply``, extracted core) ends with one winner and
0 errors, but its stepping window's runner-up margin is -14.3 mV and its race figure reaches 0.73 V. In
runs that no command of the project makes, that stepping window (zero to 1.00 uA against a steady 0.95
uA) and windows where a channel steps from zero against a rival falling to 0.95 uA from 1.00 or 2.0 uA
ended with both latched and multi flagged there, and the two falling-rival windows the same way at tt,
1.8 V, 125 C, because the winner's mirror gate g is still short of its level when the window opens (the
line_charge_hot figure) and the short ramp makes that deficit a large share of it (listed in
signoff/pending, not mended).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Crossing
     - mirror gain error (%)
     - mirror error at 0.35 V (%)
     - QFG V_trip (V)
     - QFG pull-up (uA)
     - QFG regeneration (ns)
     - QFG kick (V)
     - QFG reset error (mV)
     - NAND fb to steer_b (ns)
     - strobe (ns)
   * - ss_lowcap
     - 0.12
     - -0.56
     - 0.697
     - 1.38
     - 7.5
     - 0.29
     - 0.032
     - 0.39
     - 5.4
   * - ff_cold
     - 0.16
     - -0.60
     - 0.720
     - 4.29
     - 3.2
     - 0.35
     - 0.000
     - 0.17
     - 2.6
   * - ff_hot_low_supply
     - 0.16
     - -0.76
     - 0.586
     - 2.07
     - 5.5
     - 0.29
     - 0.000
     - 0.24
     - 5.4
   * - sf_cold
     - 0.16
     - -0.59
     - 0.643
     - 1.27
     - 6.6
     - 0.30
     - 0.000
     - 0.40
     - 4.8
   * - sf_hot
     - 0.17
     - -0.77
     - 0.554
     - 1.47
     - 6.4
     - 0.30
     - 0.000
     - 0.34
     - 6.3
   * - fs_cold
     - 0.11
     - -0.57
     - 0.724
     - 1.82
     - 7.4
     - 0.31
     - 0.000
     - 0.35
     - 4.6
   * - fs_hot
     - 0.12
     - -0.77
     - 0.636
     - 1.99
     - 7.9
     - 0.30
     - 0.000
     - 0.32
     - 6.4
   * - tt_vpre_low
     - 0.14
     - -0.58
     - 0.669
     - 2.48
     - 5.3
     - 0.33
     - 0.000
     - 0.26
     - 4.3
   * - tt_vpre_high
     - 0.14
     - -0.58
     - 0.669
     - 2.48
     - 5.3
     - 0.33
     - 0.000
     - 0.26
     - 4.3

Every block works at every crossing: the mirror keeps its gain within 0.2% and its output within 0.8%
down to 0.35 V, the QFG cell resets fg to within 0.04 mV of vpre in the 400 ns of precharge (0.032 mV
in the slow, cold case with vpre at 1.0 V), its kick stays under 0.45 V and its runner-up never latches in
the block bench, and the NAND and the strobe keep their order (the strobe always follows fb to
steer_b by more than 2.4 ns). The mirror's off current reaches 155 pA at 125 C, which moves an idle fg by
well under 1 mV in a window.

The QFG block bench takes about 20 minutes at ff_cold against under a minute elsewhere: its DC sweep of
the trip cell needs gmin stepping at almost every point there. It converges, and its figures are listed
above.

Input line
----------

The line buffer's block bench and the input_step deck were run on the redrawn core at every crossing
with::

    signoff sim benches/crossings.toml line --corner ss_lowcap,ff_cold,ff_hot_low_supply,sf_cold,sf_hot,fs_cold,fs_hot,tt_vpre_low,tt_vpre_high -j 4
    signoff sim benches/crossings.toml input_step --corner fs_hot,sf_hot,fs_cold,sf_cold -j 4

The line bench simulates the schematic leaf cells and input_step the extracted core. The line bench's
figures are the nominal runs; its trickle_mismatch row also ran 16 seeds at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pin at 2 uA (V)
     - Under vdd - 0.35 V (mV)
     - V_SD at 1 uA (mV)
     - V_SD at 2 uA (mV)
     - Trickle (nA)
     - Lacking charge (ns x I)
   * - ss_lowcap
     - 1.218
     - 52
     - 357
     - 288
     - 22.7
     - 0.30
   * - ff_cold
     - 1.249
     - 382
     - 424
     - 358
     - 51.1
     - 0.06
   * - ff_hot_low_supply
     - 0.968
     - 302
     - 138
     - 58
     - 20.6
     - 6.04
   * - sf_cold
     - 1.245
     - 25
     - 433
     - 366
     - 24.4
     - 0.24
   * - sf_hot
     - 1.007
     - 263
     - 203
     - 105
     - 18.3
     - 6.71
   * - fs_cold
     - 1.164
     - 107
     - 292
     - 224
     - 28.4
     - 0.19
   * - fs_hot
     - 0.990
     - 280
     - 70
     - 28
     - 18.6
     - 13.72
   * - tt_vpre_low, tt_vpre_high
     - 1.135
     - 315
     - 298
     - 217
     - 29.3
     - 1.17

The pin stays under vdd - 0.35 V at 2 uA at the sf cold crossing, by 25 mV. The trickle is largest at
ff_cold, 51.1 nA, not at the fast corner where the trickle_fast row holds it under 35 nA, because the
bias branch's long nfets in triode carry more current cold. That is listed in signoff/pending; the
whole-circuit decks give no error at ff_cold. At fs_hot the buffer has only 70 mV of V_SD at 1 uA, so it
is in triode there, and a step from zero lacks 13.7 ns x I. That is listed in signoff/pending.
input_step's own windows still give no error at fs_hot, but its runner-up dips 9.5 mV under V_trip
before the lift step carries it back. Its F output stays 26 mV under the first chain stage's level and
its out_buf rises by 2.4 mV. Its windows never combine a step from a settled zero with a falling rival,
and that case fails at fs, 125 C: at fs_hot a channel whose input has been zero since power-on and steps
to 1.00 uA behind 1 pF loses to a rival falling from 2.0 to 0.95 uA, which is named with valid and
result_valid, and both latch (multi) when the rival falls from 1.00 uA instead; with res and cap low and
vpre 1.0 V the 8% pair (1.00 against 0.92 uA) loses to a rival falling from 2.0 uA the same way
(extracted core, in runs that no command of the project makes; no deck has these windows yet; listed in
signoff/pending, not mended). At sf_hot, fs_cold and sf_cold input_step gives no error either, with
runner-up margins of 11.5, 8.4 and 13.5 mV and decisions within 430 ns. These input_step figures come
from the core as drawn now (``signoff sim benches/crossings.toml input_step --corner
fs_hot,sf_hot,fs_cold,sf_cold``), and the line bench's were run again with the bias block's decoupling
pfet in place and are unchanged.
