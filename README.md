# wta8

wta8 is an eight-input current-mode winner-take-all hard block for SKY130 (sky130A). Once per clock cycle
it names the largest of eight input currents, returning a one-hot code and a 3-bit index with a valid bit.
It is meant to sit behind a template matcher whose match currents are summed on a wire, so that the best
template is named every microsecond.

Each channel turns its input current into a voltage ramp on a quasi-floating gate (QFG). The first QFG
inverter to trip latches through a small capacitor from its own feedback node, and a global NAND then
steers every channel's current to the supply, which freezes the losers above their trip point. The same
NAND lifts every floating gate by about 90 mV through a one-unit capacitor, so a runner-up that was close
behind moves away from its trip point instead of latching late.

```
 iin[k]->[mirror]-iout-[steer]-x-||C1-fg-+-[F]-out-[chain]-fb-+-[buffer]- win[k] -+
            (x8)          |     |        |                     |                   |
                     vdd <+  x reset   C3, C_lift             +-||C2- back to fg   |
                             to vdd    fg reset (transmission gate) to vpre        |
 pre ------------------------------------> [nand] <- fb[7:0]  steer, steer_b, lift |
                                           [strobe] <- win[7:0] ------------------ +--> decided
                 clk, rst_n --> [wta8_ctrl] --> pre, index[2:0], valid, result registers
```

## Results

Every deck of signoff/wta8.toml simulates the extracted core (Magic's capacitance extraction of
layout/wta8_core.tcl), with the benches' V_trip probe (the drawn trip cell) and the kit inverters that
drive pre extracted as well. Every figure below comes from one run, `signoff run signoff/wta8.toml`, which
ended SIGNOFF PASS. The corners are tt (1.8 V, 27 C, vpre 1.2 V), slow (ss,
1.62 V, -40 C, res and cap high, vpre 1.4 V), fast (ff, 1.98 V, 125 C, res and cap low, vpre 1.0 V) and
hot (ff, 1.62 V, 125 C, res and cap high, vpre 1.4 V). Mismatch rows run 16 fixed seeds at each of their
corners.

| row | limit | tt | slow | fast | hot | status |
|---|---|---|---|---|---|---|
| pattern (errors) | 0 | 0 | 0 | 0 | 0 | met, extracted |
| function_typical, rotation (errors) | 0 | 0 | | | | met, extracted |
| resolution, 1.00 against 0.95 uA (errors) | 0 | 0 | | | | met, extracted |
| resolution_mismatch, 1.00 against 0.92 uA (errors, 16 seeds) | 0 | 0 | 0 | 0 | 0 | met, extracted |
| decision_time (ns) | 450 | 245 | 360 | 160 | 413.5 | met, extracted |
| hot_leakage (trips) | 0 | | | 0 | | met, extracted |
| power (uW) | 40 | 36.7 | | | | met, extracted |
| model_agreement (%) | 10 | 0.24 | 0.19 | 0.22 | 1.37 | met, model against extracted |
| controller_bench (failures) | 0 | 0 | | | | met, Icarus |
| controller_slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.109 | | | | met, routed controller |
| controller_routed, routing DRC and antenna (violations) | 0 | 0 | | | | met, routed controller |
| resolution_3pct, stretch (errors, 16 seeds) | 0 | 1 | | | | missed in one seed, extracted |
| clock_2mhz, stretch (errors) | 0 | 0 | | | | met, extracted |

Every whole-circuit deck also prints what the margins rest on:

| figure | meaning |
|---|---|
| vtrip_v | V_trip, where the probe's out crosses vdd/2 while its fg takes a slow ramp with the pull-up on |
| dead_ns | from the winner's fg crossing V_trip to steer_b falling, on a 0.5 ns grid |
| margin_mv | the runner-up's lowest fg above V_trip in the window |
| fg_min_v, x_min_v | the winner's lowest fg and x, after its kick |
| x_cross_v, iout_cross_v | the winner's x and iout at its last step above V_trip |
| droop_pct | how much the winner's fg slope in the last quarter of its ramp falls short of the first quarter's |
| chain_switch_v | the probe's out where its first chain stage switches |
| runner_out_v, out_margin_mv | the runner-up's highest F output, and how far that stays under chain_switch_v |
| lift_step_mv | the step on the runner-up's fg as lift rises |

The worst window of each deck is printed, so a figure that falls in both directions is taken at its
worse end. `tests/judge.tcl` feeds these measurements with waveform stand-ins of known answer: in both
window orders, with every new figure moved by about a factor of 2, with lift and the first chain stage
switching the wrong way, and with each probed net missing, which must stop the deck with an error.

| figure | pattern tt | pattern slow | pattern fast | pattern hot | decision hot | resolution tt |
|---|---|---|---|---|---|---|
| V_trip (V) | 0.664 | 0.689 | 0.632 | 0.578 | 0.578 | 0.666 |
| dead time (ns) | 6.5 | 10.5 | 5.0 | 6.5 | 6.0 | 8.0 |
| runner-up margin (mV) | 31.2 | 39.8 | 21.0 | 57.1 | 152.8 | 11.9 |
| winner's lowest fg (V) | 0.251 | 0.303 | 0.195 | 0.210 | 0.214 | 0.244 |
| winner's lowest x (V) | 0.732 | 0.367 | 1.092 | 0.252 | 0.257 | 0.723 |
| winner's iout at its crossing (V) | 0.938 | 0.686 | 1.185 | 0.599 | 0.603 | 0.920 |
| fg slope droop (%) | -0.3 | -0.3 | 1.0 | 5.8 | 6.7 | -0.2 |
| runner-up's F output under the chain's level (mV) | 645 | 751 | 462 | 533 | 566 | 560 |
| lift step on the runner-up (mV) | 85 | 79 | 88 | 80 | 81 | 84 |
| decision time, clock edge to valid (ns) | 175 | 256.5 | 115.5 | 290 | 413.5 | 245 |

The winner's iout stays at least 0.1 V above the mirror's 0.35 V compliance at its crossing at every
corner. At hot the fg slope still falls by about 6% over the ramp. That is not the mirror, whose current
moves by under 1%: x falls below the integrating switch's source level, iout follows it, and the
capacitance on iout joins x's.

Over the 16 seeds of the 8% mismatch row the runner-up margin is 19.5 to 34.2 mV at tt, 23.4 to 42.7 mV
at slow, 10.7 to 24.1 mV at fast and 39.6 to 57.7 mV at hot, and the decision time reaches 417.5 ns at
hot. In the 3% stretch row one of the 16 seeds ends a window with two winners. The stretch row gates
nothing and stays in as a listed miss.

The runner-up margin may go negative without an error, as in the power deck, whose eight inputs lie
between 0.9 and 1.1 uA. The runner-up then crosses V_trip just before steering starts, and the lift step
carries it back up before its own inverter has regenerated, which out_margin_mv shows.

The crossings of the specification's ranges beyond these corners are in
[doc/crossings.rst](doc/crossings.rst). The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the
ports, the operating range, every row, the sweeps of decision time, margin and power, the input timing
and the noise estimate.

## Blocks

| block | file | what it does |
|---|---|---|
| wta8_mirror | cells/wta8_mirror.spice | self-cascode NMOS mirror, 1:1, bottom devices W=2 L=15 for 0.8% gain sigma |
| wta8_steer | cells/wta8_steer.spice | two NMOS switches, iout to x (gate steer_b) and to vdd (gate steer) |
| wta8_qfg | cells/wta8_qfg.spice | C1 1.47 pF, C3 0.18 pF, C2 79 fF and C_lift 20 fF from one 20 fF MIM unit; trip inverter F with an NMOS input and a long pfet pull-up, off during precharge; starved chain to fb; resets and pseudo-resistor |
| wta8_trip | cells/wta8_trip.spice | F, its pull-up and the first chain stage alone, as drawn in every channel; the benches' V_trip probe |
| wta8_nand | cells/wta8_nand.spice | lift = NAND of fb[7:0], steer = pre OR lift, steer_b, and the reset drivers rst, rst_b |
| wta8_buffer | cells/wta8_buffer.spice | three tapered inverters from fb to win |
| wta8_strobe | cells/wta8_strobe.spice | OR of win[7:0] and about 4 ns of delay (tt), giving decided |
| wta8_channel | cells/wta8_channel.spice | mirror, steering, QFG cell and buffer of one channel |
| wta8_core | cells/wta8_core.spice | eight channels, the NAND and the strobe; drawn by layout/wta8_core.tcl |
| wta8_ctrl | rtl/wta8_ctrl.sv | controller, synthesisable SystemVerilog |
| wta8_model | rtl/wta8_model.sv | timed real-number model of wta8_core, for the controller bench and the model agreement |

Block figures come from the block decks under `benches/blocks/`, which simulate the schematic leaf cells, run one corner at a time with
`make sim BENCH=qfg CORNER=tt` (no row reads them, so `signoff run` leaves them out). At tt the QFG cell
regenerates in 5.3 ns from the fg crossing to fb, its pull-up carries 2.5 uA, its kick on fg is 0.33 V
and its lift step is 93 mV. The NAND takes 0.50 ns from fb to steer_b and the strobe 4.3 ns from win to
decided.

## Schematics

The six leaf cells and the trip cell are also drawn in xschem under `xschem/`, each with its own symbol, using the kit's
device symbols (`sky130_fd_pr/nfet_01v8.sym`, `pfet_01v8.sym` and `cap_mim_m3_1.sym`). The SPICE under
`cells/` stays the source that the benches simulate. A schematic carries the same device names, sizes,
junction areas, net names and port order as its cell, and the sizing reason of every device stands
beside it as text. Inputs are placed on the left, outputs on the right and supplies at the top and
bottom. A change to a cell is made in both files, as a plain edit of the values.

`make xschem-check` netlists every schematic with the kit's xschemrc and compares it with its cell.

| item | checked by | agreement |
|---|---|---|
| devices and their connections, pins by name | netgen, `scripts/netgen_schematic.tcl` | exact, no merging |
| W, L, ad, as, pd, ps | netgen | within 0.1% |
| m, the MIM unit count | netgen | exact |
| port order, device names, nf | `scripts/xschem_check.tcl` | exact |

The kit's MIM symbol takes the unit count as `MF` and netlists it as `MF=60 m=60`, while our SPICE writes
`m=60 mult=60`. An attribute `mult` on the symbol is ignored, so a schematic written with `mult=60` would
netlist one unit. Only `m` multiplies the capacitor. The kit's models use `mult` (`mf` in the libs.ref
models) for nothing but the mismatch spread, so netgen compares `m` and drops the other two. To change a
unit count, edit `MF` in the schematic and `m` and `mult` in the SPICE.

The check fails when a schematic differs, when xschem or netgen is missing, when no netlist is written and
when netgen's report cannot be read. `tests/xschem.tcl` proves this on copies under build/, with the
planted mismatches of `tests/cases/xschem/planted.txt` and with stand-ins for the tools. Both run in
`make test`.

## Layout

![wta8_core](doc/wta8_core.png)

The core is drawn by one Magic script, `layout/wta8_core.tcl`, which `make layout` runs to write
build/layout/wta8_core.gds. The same script writes build/layout/wta8_trip.gds, the trip cluster of a
channel drawn alone, which the benches use as their V_trip probe. Its devices are those of wta8_qfg, so
LVS of the core and of the trip cell holds both schematics to the script's one set of sizes. It places Magic's sky130 device generators and joins them with straight
wires of its own. The MIM unit counts and the sizes of F, its pull-up and the first chain stage are
variables at the top of the script, and the cells in cells/ must carry the same values.

The eight channels stand in a row, all in the same orientation, in two groups of four with the NAND
between channels 3 and 4 and the strobe at the right end. A channel is a column of three device rows.
From the bottom these are the mirror at the input pin (the W=2 L=15 pair side by side), then the
steering switches, the x reset, the last chain stage and the buffer, and a top row with the trip
cluster, the second chain stage and the fg devices. Each row sends its terminals down on m2 to a zone
of m3 tracks below it, and m4 risers join the zones. The nwells are at vdd except the fg reset pfet's,
which is at vpre, and every substrate tap is on vss.

The trip cluster holds F, its pull-up and the starved first stage (MN, MP1, MP2, N1, P1 and PS) without
guard rings. Its pfets lie in one nwell with an n tap at each end, MP1 and MP2 share their middle
diffusion, and the nfets above them share one p tap. MP1 and PS take their gates from an m1 vss bus
under the pfet row, and MP2 from a short m1 piece on rst beside it, so the pull-up is off during
precharge. P1 and N1 have one poly gate, so F's output out runs on li alone from the drains of MP1 and
MN to that gate, and out_b is a short m1 column. Every other device has its own guard ring as its body
tie.

The global lines run along the bottom of the row, each only as far as its last tap. Because the NAND
stands in the middle, fb k and fb 7-k share one line on either side of it. steer_b lies 4 um above rst_b
and steer another 8 um higher, nearest the channels. The fb lines are on a 2.4 um pitch and the rest on
1.6 um. Both steering gate risers of a channel cross both steering lines and keep 2 um from their
neighbours, so the line that each gate takes is set by one via in the placement loop. In the NAND
block the risers of steer and steer_b stand right of the device rows, 5 um apart, so that they do not
run beside each other, vdd or rst_b over the block's whole height.

lift runs on m4 along the top of the core, 3 um above the upper dummy ring. The NAND's lift riser climbs
to it between the two groups, and each channel's C_lift leaves its array upward on m5 across the ring.
Because of this, lift needs no riser through the device area of each channel.

Each channel's MIM array has 10 rows of the 3 x 3 um unit on a 4.8 x 3.9 um pitch, close to the smallest
that the MIM spacing and the m4 of the bottom plate contacts allow. fg is one met3 plate that ends at the
outer units' own bottom plates, and it comes down on met3 alone, right of the array, to the fg devices.
Column 0 holds C2, column 1 holds C3 from the bottom with C_lift at the top, and the following columns
hold C1. A free position holds a dummy shorted to fg. The top plates of C1 and C2 leave downward on m5
across the ring, C3 joins the ring below it and C_lift leaves upward. A ring of dummy units on vss runs
around each group of four arrays, with a dummy column at each end of the group. The channel is as wide
as its device rows need, so neighbouring arrays stand about 10 um apart.

The steering gates of channel k are joined to steer and steer_b, and its fb and win to their global
lines, by vias placed in the core's placement loop, so a per-channel slip is a small change there.

| command | does |
|---|---|
| `make layout` | draws the core into build/layout |
| `signoff run signoff/wta8_core.toml` | DRC in KLayout and Magic, LVS and extraction of the core and the trip cell, the pattern deck on the extracted core, and the layout fault |
| `make layout-caps` | extracts the core and prints the capacitance on each channel's fg and x |
| `make layout-png` | redraws doc/wta8_core.png |

The core measures 568.3 x 147.2 um (0.084 mm2) and the trip cell 71.7 um2. DRC is clean in both decks
and LVS matches for both cells (`signoff run signoff/wta8_core.toml`, which ends SIGNOFF PASS). The probed inner nets are labelled in the top cell under their flat names
(xch0_fg, xch0_x, xch0_iout, xch0_xqfg_out, steer_b, lift and steer), because `signoff` rewrites a
probe such as v(xdut.xch0.fg) to xdut.xch0_fg, and under a layout fault only labels name the nets.

The capacitances below come from the extracted layout (`make layout-caps`, which writes
build/extracted/wta8_core.spice), summed over every coupling of the net. Device capacitance is not
included, because the models carry it.

| net | each channel | spread over the eight | largest part |
|---|---|---|---|
| fg | 183.4 to 184.2 fF | 0.84 fF | 120.5 fF to x, parallel to C1, and 53.7 to 54.5 fF to vss |
| x | 146.2 fF | 0.0 fF | 120.5 fF to fg and 18.7 fF to vss |
| F's output (out) | 1.0 fF | | 0.5 fF to vss |
| out_b | 5.2 fF | | 2.1 fF to vss and 1.5 fF to rst_b |
| fb | 48 to 65 fF | | the line to the NAND |
| steer, steer_b | 113, 112 fF | | 53 and 45 fF to vss, mostly the line, and about 14 fF between the two |
| lift | 84 fF | | 63 fF to vss, mostly the line along the top |

Each unit's top plate adds about 1.6 fF of edge coupling to its bottom plate in Magic's extraction,
which accounts for most of the fg to x figure. Of the 54 fF from fg to vss, about 15 fF is this edge
coupling on C3's nine units and about 33 fF is the met3 plate itself over the substrate (1870 um2 and
250 um of edge). The plate can only shrink further with fewer units or a smaller unit. Channels 0 and 4
carry 0.8 fF more on fg than the others because the dummy column at the left end of their group stands
1.2 um from their plate.

The pattern deck passes on the extracted core at every corner (`signoff run signoff/wta8_core.toml`):

| corner | errors | dead time (ns) | runner-up margin (mV) | decision time (ns) |
|---|---|---|---|---|
| tt | 0 | 6.5 | 31.2 | 175 |
| slow | 0 | 10.5 | 39.8 | 256.5 |
| fast | 0 | 5.0 | 21.0 | 115.5 |
| hot | 0 | 6.5 | 57.1 | 290 |

Most of the dead time is F's regeneration. Its output lags the level that fg would give it at rest by
about C_out over the output conductance of MN and the pull-up, and both scale with the pull-up current.
The pull-up is off during precharge, which left room in the power row for two L=2.25 pfets in place of
two L=4. At tt, F's output reaches 0.6 V 2.2 ns after the winner's fg crosses V_trip, out_b falls at
4.9 ns, fb at 5.5 ns and steer_b at 7.4 ns. The runner-up's lowest fg comes as the winner's fb falls,
because the winner's kick pulls every fg down by about 1 mV through lift and the lift step follows, so
the NAND's delay has little effect on the margin.

## Ports of wta8_core

| port | direction | level | notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | core supply |
| vpre | input | 1.0 to 1.4 V | precharge voltage, through its source impedance |
| iin[7:0] | input | 0 to 2 uA sunk | pin below 0.93 V at 2 uA; must be stable from the falling clk edge before the window until valid |
| pre | input | logic | high: precharge and steer to vdd |
| win[7:0] | output | logic | one-hot, held until the next precharge |
| decided | output | logic | rises about 4 ns after the first win bit |

## Controller

wta8_ctrl precharges the core while clk is low, so the rising edge opens the integrate window. pre stays
high after rst_n is released until the first rising edge.

| port | direction | meaning |
|---|---|---|
| clk, rst_n | input | frame clock (1 MHz nominal), asynchronous reset |
| decided, win[7:0] | input | from the core |
| pre | output | to the core through two sky130_fd_sc_hd inverters |
| index[2:0], valid | output | decoded from the win bits registered on decided; cleared by precharge |
| result_index[2:0], result_valid, none, multi | output | decoded from the raw win bits and decided registered at the falling clk edge, held for a cycle |

Registering the raw bits on both edges means a win bit that arrives as a register samples can only give
the right index or none, never a mixture of two indices. rst_n clears the decision copy as well as
pre's rising edge, because a reset at power-up can find pre already high and give it no edge. multi is
raised only in a frame that decided, so none and multi are never high together.

The `controller` bench (`benches/controller/wta8_ctrl_tb.sv`, run by `scripts/controller_bench.tcl`)
runs the controller around the model in Icarus and checks itself. pre reaches the model 0.5 ns late, as
it reaches the core through two kit inverters. Each failing check prints its case, and the bench prints
controller.failures.

| case | expected |
|---|---|
| reset_power_on | rst_n falls 5 ns after time zero with clk low: no output unknown from then on, pre high, valid low, none high |
| reset_first_window, reset_second_window | an all-zero window after the release gives none, the next window its winner |
| reset_mid_window, reset_before_decision | reset after and before the decision, released with clk high and low: the reset state at once, pre high until the next rising edge, the next window right |
| winner_0 to winner_7 | each channel at 1 uA against 0.8 uA on the others: index and valid in the window, result_index, result_valid after the falling edge |
| tie_two, tie_within_dead_time, tie_all | two equal channels, two within t_dead, all eight: valid with an index among the tied or no valid, then result_valid with such an index or multi |
| all_zero | no valid, none after the falling edge |
| crossing_-3_ns to crossing_3_ns, decided_-3_ns to decided_3_ns | the crossing or decided lands 3 and 1 ns before and after the falling edge: the right index or none, never multi |

Throughout, pre may fall only at a rising clock edge outside reset, valid must be low in precharge, and
the frame results may change only at a falling edge or in reset. Any X or Z on an output after the
reset's falling edge is a failure. On the controller as it was before rst_n cleared the decision copy,
the reset test reports valid unknown at 5 ns. The bench cannot show a win bit arriving after decided,
because the model raises every win bit at its crossing, ahead of decided. `tests/controller.tcl` feeds the
bench's reading of its output with stand-ins, and a missing, garbled, repeated or cut-short summary must
fail.

## Controller flow

`make flow` (`scripts/flow.tcl`) runs rtl/wta8_ctrl.sv through the stock OpenROAD-flow-scripts on
sky130_fd_sc_hd with `flow/config.mk` and `flow/constraint.sdc`, and keeps its outputs in build/flow. The
flow repairs both Liberty corners, ss_n40C_1v60 and ff_n40C_1v95, the views nearest the slow and fast
corners' supplies (at -40 C the ss view is the slower one and the ff view the faster one). The routed
block is then timed with each corner's Liberty loaded alone, the extracted SPEF and a 5% derate, and the
script prints flow.worst_slack_ns over setup, hold, recovery and removal, and flow.violations, the
detailed router's DRC count plus the antenna checker's.

The constraints follow the core. clk runs at 1 MHz and decided is a clock of its own, placed 4 ns after
the rising edge of clk, which is the earliest that a decision can come and the worst case for the
recovery of the clear that pre holds on the decision copy. win is checked against the same decided edge
that captures it. decided follows the first win bit by 4.02 ns at fast and 5.50 ns at slow
(`benches/blocks/logic.sp`, schematic), and the constraint allows 3 ns. pre must reach the core within
3.4 ns of clk, because the core's steering switches follow it by 1.53 ns at slow within the 5 ns that
the decision-time budget gives. The clear arcs through the decision copy are timed, and nothing is set
false.

| figure | slow | fast |
|---|---|---|
| setup, recovery and max-delay slack (ns) | 0.370 (clk to pre) | 2.100 |
| hold and removal slack (ns) | 0.361 (win to the decision copy) | 0.109 (win to the decision copy) |
| win against decided, setup (ns) | 2.07 | 2.74 |
| clear recovery at the decision copy (ns) | 2.89 | 3.62 |

The block has 118 cells besides fill and taps, in 1565 um2, with no routing DRC or antenna violation
(figures from `signoff sim signoff/wta8.toml flow`, which runs `scripts/flow.tcl`). The flow's power
report, with its default switching activity, gives 3.8 uW at slow and 5.7 uW at fast,
78% of it in the clock tree. The timing assumes that rst_n is released within 200 ns after a falling
clk edge and that the chip reads index and valid at the falling edge. A second winner's bit that rises
with decided itself is held out by 0.11 ns at fast. `tests/flow.tcl` checks the report readers against
stand-in reports of known answer.

## Model

`rtl/wta8_model.sv` is a timed real-number model of wta8_core with the core's ports, the input currents
as reals. When pre falls, channel k crosses its trip point at t_k = t_rel + C_eff V_dif / I_k. The first
crossing raises its win bit and decided follows t_inh later. A channel that crosses within t_dead of the
first wins too, and nothing wins once pre is high again.

The `model` bench (`scripts/model_bench.tcl`) takes the parameters at each corner from a deck on the
extracted core with its controller, the trip probe and the kit inverters that carry pre
(`benches/model/params.sp`). Channel 0 carries 0.5 uA and channel 5 3% less, on a 2 us clock so that
even the hot corner's 800 ns ramp crosses inside the window. Neither compared case is used for a
parameter.

| parameter | measured as |
|---|---|
| t_rel | clock edge to steer_b rising, the release of the steering switches |
| V_trip | the trip probe's level, as in every whole-circuit deck |
| V_dif | the start of the ramp less V_trip, the start taken on the line through fg 20 and 100 ns after release |
| C_eff | 0.5 uA times the time from release to the fg crossing, over V_dif |
| t_inh | the fg crossing to decided |
| t_dead | the fg crossing to steer_b falling |

The bench then runs the model and the controller in Icarus on the decision case (1.00 against 0.80 uA)
and on the pattern, runs the same two cases on the extracted core in its own deck
(`benches/model/transistors.sp`), and prints model.error_pct for the decision case. From the model
bench at each corner (model figures from the model, transistor figures from the extracted core):

| corner | C_eff (fF) | V_dif (V) | V_trip (V) | t_rel (ns) | t_inh (ns) | t_dead (ns) | decision, model (ns) | decision, transistors (ns) | error (%) | pattern, model (ns) | pattern, transistors (ns) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 401.4 | 0.559 | 0.663 | 4.74 | 14.35 | 5.48 | 243.3 | 243.9 | 0.24 | 173.7 | 173.8 | 0.07 |
| slow | 453.8 | 0.729 | 0.689 | 6.70 | 21.81 | 9.25 | 359.5 | 358.9 | 0.19 | 256.8 | 255.3 | 0.61 |
| fast | 361.9 | 0.396 | 0.632 | 3.91 | 11.24 | 3.57 | 158.6 | 159.0 | 0.22 | 114.1 | 114.2 | 0.07 |
| hot | 475.2 | 0.842 | 0.578 | 4.87 | 13.10 | 2.31 | 418.2 | 412.5 | 1.37 | 294.0 | 289.0 | 1.73 |

The model is 1.4% slow at hot, where the 0.5 uA ramp takes 800 ns. t_dead at 0.5 uA is shorter than
the dead time that the whole-circuit decks print at 1 uA, because on a slow ramp F's output reaches the
first chain stage's level (about 0.6 V) before fg reaches the probe's trip point, taken at vdd/2.
`tests/model.tcl` checks the figure reading, the parameter arithmetic, the parameter deck's
measurements on stand-in waveforms of known answer (and one with twice the slope), and the model in
Icarus against 5 ns + 400 fF x 0.5 V / 1 uA + 10 ns, with C_eff doubled, with no crossing in the window
and with a parameter missing.

## Running it

```
make demo              # the pattern through the whole circuit at tt: winner, index and decision time
make layout            # the drawn core and trip cell, build/layout/*.gds
make layout-caps       # each channel's extracted capacitance on fg and x, and its spread
make controller-bench  # the controller around the model in Icarus, with the reset test
make flow              # the controller through OpenROAD, timed at slow and fast
make test              # the tests below, then signoff run, whole, on each configuration in signoff/
make xschem-check      # the drawn schematics against the SPICE cells
make crossings         # block benches and whole-circuit decks at the crossings, outside CI
make datasheet-sweeps  # the datasheet's sweeps on the extracted core, outside CI, into doc/datasheet/*.csv
make datasheet         # the datasheet's plots from those tables, with gnuplot
```

`make sim BENCH=rotation CORNER=slow` runs one deck at one corner while working. `make test` first runs
the tests of the project's own measurements against inputs of known answer: `tests/judge.tcl` feeds the
window judge of the decks (`benches/common/judge.ctl`) with waveform stand-ins, `tests/model.tcl` the
model bench, `tests/controller.tcl` the controller bench's reading, `tests/flow.tcl` the flow's report
readers, `tests/noise.tcl` the noise estimate and `tests/datasheet.tcl` the sweeps' collection, and then
come the tests of the capacitance report and of the schematic check. It prints each channel's extracted
capacitance. The tests need the project's sign-off command `signoff`, which supplies the kit's models,
corners and mismatch seeds to the decks and extracts the drawn cells. Only SIGNOFF PASS, its last line,
is signed off. While a row of the specification stands in `signoff/pending` the run ends SIGNOFF OPEN.
`make test` also needs ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Verilator for the
lint, Magic, KLayout and netgen for the layout, xschem for the schematic check, OpenROAD, Yosys and
OpenROAD-flow-scripts under FLOW_HOME for the flow, and sky130A under PDK_ROOT. The controller runs inside
the decks through ngspice's d_cosim, compiled by `make`. `make datasheet` also needs gnuplot, which CI
does not use.

Four planted faults run in `signoff run`, each a patch applied to a copy.

| patch | slip | caught by |
|---|---|---|
| `tests/faults/swapped_steering.patch` | channel 3's steering gates exchanged in the schematic and the layout alike, with `make layout` | function_typical on the extracted core (LVS still matches) |
| `tests/faults/c3_units_extra.patch` | C3 with four units too many in every channel, in the cell and the layout script alike, with `make layout` | decision_time at hot (500.5 ns) |
| `tests/faults/multi_from_decided.patch` | multi decoded from the decision copy, which precharge clears, instead of the frame copy | controller_bench (the tie cases) |
| `tests/faults/fb_via_missing.patch` | channel 5's fb via left out of the layout alone, with `make layout` | LVS of `signoff/wta8_core.toml` |

The C3 fault moves C_eff, so the model's figures follow it, and model_agreement is not its catching
row.

## Open items

`signoff/pending` lists what is still unmet. Only the 3% stretch row stands there, with 1 error at tt:
in seed 1 of its 16 the runner-up latches as well (its fg ends 388 mV below V_trip) on the extracted
core. The other 15 seeds give no error, with runner-up margins from -9.0 to 6.0 mV, so the lift step
rescues several of them. A stretch row gates nothing, and the case stays in as a listed miss.

A whole `.ci/run` on a clean clone took 6 minutes 1 second on 8 cores (`make test` 361 s, of which the
spec rows of signoff/wta8.toml took 270 s and its three faults 53 s).
