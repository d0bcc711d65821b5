# wta8

wta8 is an eight-input current-mode winner-take-all hard block for SKY130 (sky130A). Once per clock cycle
it names the largest of eight input currents, returning a one-hot code and a 3-bit index with a valid bit.
It is meant to sit behind a template matcher whose match currents are summed on a wire, so that the best
template is named every microsecond.

Each input pin drives a line buffer, a pfet common-gate stage with a small trickle current, so that a
template's summing line of up to 1 pF hardly moves when its current steps. Each channel turns its input
current into a voltage ramp on a quasi-floating gate (QFG). The first QFG
inverter to trip latches through a small capacitor from its own feedback node, and a global NAND then
steers every channel's current to the supply, which freezes the losers above their trip point. The same
NAND lifts every floating gate by about 90 mV through a one-unit capacitor, so a runner-up that was close
behind moves away from its trip point instead of latching late. Once lift has risen, the trip
inverter's pull-up is cut in every channel that has not latched.

```
 iin[k]-[line]-g-[mirror]-iout-[steer]-x-||C1-fg-+-[F]-out-[chain]-fb-+-[buffer]- win[k] -+
  trickle ^        (x8)          |     |        |    ^ pull-up cut  |                   |
 [bias] --+ tbias           vdd <+  x reset   C3, C_lift            +-||C2- back to fg   |
                                    to vdd    fg reset (transmission gate) to vpre       |
 pre -------------------------------------------> [nand] <- fb[7:0]  steer, steer_b, lift|
                                                  [strobe] <- win[7:0] ----------------- +--> decided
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
| decision_time (ns) | 450 | 240.5 | 355.5 | 156 | 402.5 | met, extracted |
| hot_leakage (trips) | 0 | | | 0 | | met, extracted |
| power (uW) | 40 | 30.9 | | | | met, extracted |
| model_agreement (%) | 10 | 0.73 | 0.39 | 1.14 | 0.73 | met, model against extracted |
| controller_bench (failures) | 0 | 0 | | | | met, Icarus |
| controller_slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.109 | | | | met, routed controller |
| controller_routed, routing DRC and antenna (violations) | 0 | 0 | | | | met, routed controller |
| resolution_3pct, stretch (errors, 16 seeds) | 0 | 0 | | | | met, extracted |
| clock_2mhz, stretch (errors) | 0 | 0 | | | | met, extracted |

The project adds rows of its own for the input line, the trickle bias, near-ties, the 5% separation under
mismatch and the leakage. They are not the specification's, but once met they fail CI when missed.

| row | limit | tt | slow | fast | hot | status |
|---|---|---|---|---|---|---|
| input_step, steps behind 1 pF more on every input (errors) | 0 | 0 | 0 | 0 | 0 | met, extracted |
| resolution_5pct_mismatch, 1.00 against 0.95 uA (errors, 16 seeds) | 0 | 0 | 0 | 0 | 0 | met, extracted |
| near_tie, win bits and fb off the rails at a falling edge (nodes) | 0 | 0 | | 0 | | met, extracted |
| near_tie_outcomes, windows with neither one right winner nor a flagged tie | 0 | 0 | | 0 | | met, extracted |
| tbias_excursion, the trickle bias over a frame (mV) | 2 | 0.41 | 0.39 | 0.48 | 0.48 | met, extracted |
| line_charge, charge lacking after a step from zero (ns x I) | 3 | 1.17 | | | | met, schematic leaf cells |
| line_charge_hot, stretch, the same at hot (ns x I) | 5 | | | | 6.04 | missed, schematic leaf cells |
| line_saturation, buffer V_SD at 1 uA (mV) | at least 100 | 298 | 357 | 197 | 138 | met, schematic leaf cells |
| line_headroom, pin under vdd - 0.35 V at 2 uA (mV) | at least 0 | | 52 | | | met, schematic leaf cells |
| trickle_fast, mean trickle (nA) | 35 | | | 31.3 | | met, schematic leaf cells |
| trickle_mismatch, sigma of the eight trickles against 1 uA (%, 16 seeds) | 0.3 | | | 0.073 | | met, schematic leaf cells |
| off_leakage, worst off device on x, fg or iout, against 1 uA (%) | 0.5 | | | 0.036 | 0.046 | met, schematic leaf cells |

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
| runner_out_buf_v | the race figure, the runner-up's highest out_buf (after the second chain stage) from 20 ns into the window |
| lift_step_mv | the step on the runner-up's fg as lift rises |

The worst window of each deck is printed, so a figure that falls in both directions is taken at its
worse end. `tests/judge.tcl` feeds these measurements with waveform stand-ins of known answer: in both
window orders, with every new figure moved by about a factor of 2, with lift and the first chain stage
switching the wrong way, and with each probed net missing, which must stop the deck with an error.

| figure | pattern tt | pattern slow | pattern fast | pattern hot | decision hot | resolution tt |
|---|---|---|---|---|---|---|
| V_trip (V) | 0.664 | 0.689 | 0.632 | 0.578 | 0.578 | 0.666 |
| dead time (ns) | 5.5 | 8.5 | 4.0 | 6.0 | 5.0 | 6.5 |
| runner-up margin (mV) | 30.2 | 39.2 | 18.2 | 55.5 | 151.3 | 10.7 |
| winner's lowest fg (V) | 0.248 | 0.302 | 0.196 | 0.204 | 0.208 | 0.241 |
| winner's lowest x (V) | 0.726 | 0.364 | 1.091 | 0.242 | 0.247 | 0.719 |
| winner's iout at its crossing (V) | 0.884 | 0.653 | 1.105 | 0.566 | 0.579 | 0.857 |
| fg slope droop (%) | -1.1 | -0.4 | -0.1 | 3.7 | 3.8 | -0.8 |
| runner-up's F output under the chain's level (mV) | 640 | 756 | 471 | 523 | 551 | 564 |
| race figure, runner-up's highest out_buf (mV) | 1.5 | 0.9 | 2.5 | 1.6 | 2.0 | 1.6 |
| lift step on the runner-up (mV) | 87 | 85 | 98 | 87 | 88 | 92 |
| decision time, clock edge to valid (ns) | 173 | 255 | 113.5 | 285.5 | 402.5 | 240 |

The winner's iout stays at least 0.1 V above the mirror's 0.35 V compliance at its crossing at every
corner. At hot the fg slope still falls by about 3.7% over the ramp (6.7% before the x reset pfet was
lengthened). That is not the mirror, whose current moves by under 1%. The integrate switch holds iout
near 0.9 V while x is above it, and once x falls below, iout follows it and its own capacitance (the
mirror's drain, both switches and 16 fF of extracted wiring) discharges with x, about 35 fF by the slopes. In the decision deck at hot on the core before the steering
switches went to L 1, the fg slope was 2.27 mV/ns while iout sat still and 2.08 mV/ns at the end of the
ramp, where iout fell at 2.46 mV/ns.

Over the 16 seeds of the 8% mismatch row the runner-up margin is 17.7 to 31.8 mV at tt, 22.0 to 41.3 mV
at slow, 9.3 to 22.6 mV at fast and 38.6 to 55.4 mV at hot, and the decision time reaches 407.5 ns at
hot. In the 5% row under mismatch it is 0.9 to 15.3 mV at tt, 0.5 to 19.9 mV at slow, -2.6 to 10.9 mV at
fast and 14.1 to 31.2 mV at hot, with a race figure of at most 3.2 mV. The 3% stretch row has no
error in its 16 seeds, with margins from -10.1 to 4.4 mV and a race figure of at most 1.7 mV. By the
offset budget (datasheet, Offset) a pair's sigma is 1.22% of 1 uA at tt, so 3% stands only 1.6 to 2
pair sigmas clear of the dead zone, and a larger sample than 16 seeds would show misses.

The input_step deck runs three windows in sequence with 1 pF on every input beside the source's
100 fF, each window starting from the last one's levels: a channel falling from 2.0 to 0.95 uA against
a steady 1.00 uA, a channel stepping from zero to 1.00 uA against a steady 0.95 uA, and a channel rising
from 0.5 to 1.00 uA while its rival falls from 1.00 to 0.95 uA.

| figure | tt | slow | fast | hot |
|---|---|---|---|---|
| runner-up margin, falling, stepping, rising window (mV) | 8.4, 7.8, 3.7 | 10.2, 14.4, 9.9 | 4.2, -4.3, -1.7 | 22.9, 12.1, 20.5 |
| runner-up's F output under the chain's level, worst window (mV) | 533 | 679 | 41 | 439 |
| race figure, runner-up's highest out_buf, worst window (mV) | 1.6 | 0.9 | 3.4 | 2.0 |
| stepping pin's swing, 0 to 1 uA (mV) | 176 | 167 | 186 | 206 |
| stepping pin and g left to go at the window start (mV) | -0.21, -3.4 | -0.04, -1.0 | -0.78, -9.9 | -1.51, -15.3 |
| falling pin's swing, 2.0 to 0.95 uA (mV) | -36 | -29 | -48 | -63 |
| falling pin and g left to go at the window start (mV) | -0.01, -0.08 | -0.05, -0.50 | 0.03, 0.40 | -0.19, -0.69 |
| rising pin's swing, 0.5 to 1.00 uA (mV) | 32 | 26 | 38 | 38 |

At fast the runner-up of the stepping window dips 4.3 mV under V_trip, and the lift step carries it back
before it regenerates. That is the least margin of any row, and it comes from the fast corner's short
ramp.

The runner-up margin may go negative without an error, as here and in the 3% row. The runner-up then
crosses V_trip just before steering starts, and the lift step carries it back up before its own inverter
has regenerated. The race figure shows how far it got: its out_buf, the output of the second chain
stage, which swings the full 1.8 V when a channel latches, rises by at most 3.4 mV in any row's deck.
In the near_tie deck (1.00 uA against 0.5 to 4% less, channels 2 and 3 side by side) the runner-up's
out_buf first moves at 1%, to 0.20 V at fast, and it still returns. At 0.5% both channels latch and the
controller flags multi, at tt and at fast, with every win bit and fb at a rail at the falling edge.

The crossings of the specification's ranges beyond these corners are in
[doc/crossings.rst](doc/crossings.rst). The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the
ports, the operating range, every row, the sweeps of decision time, margin and power, the input timing
and the noise estimate.

## Blocks

| block | file | what it does |
|---|---|---|
| wta8_line | cells/wta8_line.spice | line buffer, a pfet W=8 L=0.5 common-gate stage from the pin to the mirror's diode node g with its gate at vss, and the trickle pfet W=1 L=16 from vdd into the pin |
| wta8_bias | cells/wta8_bias.spice | the trickle gates' reference, six nfets W=0.42 L=19 in series with their gates at vdd into a pfet diode W=12 L=4, and a W=8 L=8 pfet decoupling tbias to vdd; no loop, 0.82 uW at tt |
| wta8_mirror | cells/wta8_mirror.spice | self-cascode NMOS mirror, 1:1, bottom devices W=2 L=15 for 0.8% gain sigma |
| wta8_steer | cells/wta8_steer.spice | two NMOS switches W=0.42 L=1, iout to x (gate steer_b) and to vdd (gate steer) |
| wta8_qfg | cells/wta8_qfg.spice | C1 1.47 pF, C3 0.18 pF, C2 79 fF and C_lift 20 fF from one 20 fF MIM unit; trip inverter F with an NMOS input and a long pfet pull-up, cut during precharge and in every loser once lift rises (cut = rst or (lift and fb)); starved chain to fb; resets and pseudo-resistor |
| wta8_trip | cells/wta8_trip.spice | F, its pull-up and the first chain stage alone, as drawn in every channel; the benches' V_trip probe |
| wta8_nand | cells/wta8_nand.spice | lift = NAND of fb[7:0], steer = pre OR lift, steer_b (drivers W=6, sized for the extracted lines), and the reset drivers rst, rst_b |
| wta8_buffer | cells/wta8_buffer.spice | three tapered inverters from fb to win |
| wta8_strobe | cells/wta8_strobe.spice | OR of win[7:0] and about 4 ns of delay (tt), giving decided |
| wta8_channel | cells/wta8_channel.spice | line buffer, mirror, steering, QFG cell and buffer of one channel |
| wta8_core | cells/wta8_core.spice | eight channels, the bias, the NAND and the strobe; drawn by layout/wta8_core.tcl |
| wta8_ctrl | rtl/wta8_ctrl.sv | controller, synthesisable SystemVerilog |
| wta8_model | rtl/wta8_model.sv | timed real-number model of wta8_core, for the controller bench and the model agreement |

Block figures come from the block decks under `benches/blocks/`, which simulate the schematic leaf cells, run one corner at a time with
`make sim BENCH=qfg CORNER=tt` (no row reads them, so `signoff run` leaves them out). At tt the QFG cell
regenerates in 5.3 ns from the fg crossing to fb, its pull-up carries 2.5 uA, its kick on fg is 0.33 V
and its lift step is 93 mV. The NAND takes 0.26 ns from fb to steer_b and the strobe 4.3 ns from win to
decided.

## Schematics

The eight leaf cells and the trip cell are also drawn in xschem under `xschem/`, each with its own symbol, using the kit's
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
LVS of the core and of the trip cell holds both schematics to the script's one set of sizes. In a
channel the cluster's MP2 takes its gate from the pull-up cut, and in the trip cell from its port rst. It places Magic's sky130 device generators and joins them with straight
wires of its own. The MIM unit counts and the sizes of F, its pull-up and the first chain stage are
variables at the top of the script, and the cells in cells/ must carry the same values.

The eight channels stand in a row, all in the same orientation, in two groups of four with the NAND
between channels 3 and 4, and the strobe and the trickle bias at the right end. A channel is a column of
four device rows over the global lines, with its trickle pfet in a strip under them, beside the input
pin. From the bottom the rows hold the pull-up cut's gates, then the line buffer beside the mirror (the
W=2 L=15 pair side by side), then the steering switches, the x reset, the last chain stage and the
buffer, and a top row with the second chain stage, the trip cluster and the fg devices. The second chain
stage stands left of the cluster, next to the last stage's gates, to keep out_buf short. Each row sends its terminals down on m2 to a zone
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
stands in the middle, fb k and fb 7-k share one line on either side of it. tbias lies between vss and
vdd, and each trickle gate meets it from the strip below through its own via, so no tbias wiring
crosses a switching line. When tbias rose through every channel to a trickle pfet at the top of the
lines, the window's edges kicked it by about 15 mV a frame (doc/failures.rst). A W=8 L=8 pfet in the
bias block decouples it to vdd. vpre, rst and rst_b lie between the fb lines, which are still
during a window, because side by side a winner's falling fb pulled its neighbours' fb and, through C2,
their fg down. lift runs below steer_b as well as along the top, for the pull-up cuts. steer_b lies
4 um above lift and steer another 8 um higher, nearest the channels. The fb lines and their separators
are on a 2.4 um pitch and the rest on 1.6 um. In the NAND block the tracks and risers take twice the
usual pitch, for the same reason. out_b keeps a free track between itself and the other tracks of its
zone. Both steering gate risers of a channel cross both steering lines and keep 2 um from their
neighbours, so the line that each gate takes is set by one via in the placement loop. In the NAND
block the risers of steer and steer_b stand right of the device rows, 5 um apart, so that they do not
run beside each other, vdd or rst_b over the block's whole height.

lift also runs on m4 along the top of the core, 3 um above the upper dummy ring. The NAND's lift riser
climbs to it between the two groups, and each channel's C_lift leaves its array upward on m5 across the
ring.

Each channel's MIM array has 10 rows of the 3 x 3 um unit on a 4.8 x 3.9 um pitch, close to the smallest
that the MIM spacing and the m4 of the bottom plate contacts allow. fg is one met3 plate that ends at the
outer units' own bottom plates, and it comes down on met3 alone, right of the array, to the fg devices.
Column 0 holds C2, column 1 holds C3 from the bottom with C_lift at the top, and the following columns
hold C1. A free position holds a dummy shorted to fg. The top plates of C1 and C2 leave downward on m5
across the ring, C3 joins the ring below it and C_lift leaves upward. A ring of dummy units on vss runs
around each group of four arrays, with a dummy column at each end of the group. The channel is as wide
as its device rows need, so neighbouring arrays stand about 10 um apart.

The steering gates of channel k are joined to steer and steer_b, and its trickle gate, fb and win to
their global lines, by vias placed in the core's placement loop, so a per-channel slip is a small change
there.

| command | does |
|---|---|
| `make layout` | draws the core into build/layout |
| `signoff run signoff/wta8_core.toml` | DRC in KLayout and Magic, LVS and extraction of the core and the trip cell, the pattern deck on the extracted core, and the layout fault |
| `make layout-caps` | extracts the core and prints the capacitance on each channel's fg and x |
| `make layout-png` | redraws doc/wta8_core.png |

The core measures 624.2 x 173.3 um (0.108 mm2) and the trip cell 71.7 um2. DRC is clean in both decks
and LVS matches for both cells (`signoff run signoff/wta8_core.toml`, which ends SIGNOFF PASS). The probed inner nets are labelled in the top cell under their flat names
(xch0_fg, xch0_x, xch0_iout, xch0_g, xch0_xqfg_out, steer_b, lift and steer), because `signoff` rewrites a
probe such as v(xdut.xch0.fg) to xdut.xch0_fg, and under a layout fault only labels name the nets.

The capacitances below come from the extracted layout (`make layout-caps`, which writes
build/extracted/wta8_core.spice), summed over every coupling of the net. Device capacitance is not
included, because the models carry it.

| net | each channel | spread over the eight | largest part |
|---|---|---|---|
| fg | 183.7 to 184.5 fF | 0.85 fF | 120.4 fF to x, parallel to C1, and 53.6 to 54.4 fF to vss |
| x | 145.8 fF | 0.0 fF | 120.4 fF to fg |
| F's output (out) | 1.0 fF | | 0.5 fF to vss |
| out_b | 4.4 fF | | 2.0 fF to vss |
| out_buf | 10.4 fF | | 4.1 fF to vss |
| g, the mirror's diode node | 35.0 fF | | 25.8 fF to vss |
| iin, the pin | 14.0 to 14.8 fF | | 5.7 fF to vss |
| fb | 55 to 71 fF | | the line to the NAND and its riser there, 3 to 4.5 fF to the next fb |
| steer, steer_b | 135, 136 fF | | 66 and 53 fF to vss, mostly the line, and 22 fF between the two |
| lift | 198 fF | | 109 fF to vss, the lines along the top and the bottom and the 16 gates of the pull-up cuts |
| tbias | 166 fF | | 64 fF to vss, the line along the row, beside the trickle gates' own 1.1 pF; at most 0.4 fF from any switching net |

Each unit's top plate adds about 1.6 fF of edge coupling to its bottom plate in Magic's extraction,
which accounts for most of the fg to x figure. Of the 54 fF from fg to vss, about 15 fF is this edge
coupling on C3's nine units and about 33 fF is the met3 plate itself over the substrate (1870 um2 and
250 um of edge). The plate can only shrink further with fewer units or a smaller unit. Channels 0 and 4
carry 0.8 fF more on fg than the others because the dummy column at the left end of their group stands
1.2 um from their plate.

The pattern deck passes on the extracted core at every corner (`signoff run signoff/wta8_core.toml`):

| corner | errors | dead time (ns) | runner-up margin (mV) | decision time (ns) |
|---|---|---|---|---|
| tt | 0 | 5.5 | 30.2 | 173 |
| slow | 0 | 8.5 | 39.2 | 255 |
| fast | 0 | 4.0 | 18.2 | 113.5 |
| hot | 0 | 6.0 | 55.5 | 285.5 |

Most of the dead time is F's regeneration. Its output lags the level that fg would give it at rest by
about C_out over the output conductance of MN and the pull-up, and both scale with the pull-up current.
The pull-up is off during precharge, which left room in the power row for two L=2.25 pfets in place of
two L=4. The dead_time deck (`signoff sim signoff/wta8.toml dead_time`, no row) times each step of the
winner's path in resolution's first two windows. The extracted core's first window:

| step, from the winner's fg crossing V_trip (ns) | tt, extracted | tt, schematic | slow, extracted | slow, schematic |
|---|---|---|---|---|
| F's output reaches the first chain stage's level | 2.82 | 2.60 | 4.67 | 4.13 |
| out_b falls through vdd/2 | 4.33 | 3.42 | 6.38 | 5.02 |
| out_buf rises | 4.65 | 3.53 | 7.08 | 5.33 |
| fb falls | 4.92 | 3.66 | 7.42 | 5.50 |
| the NAND's fired node rises | 5.24 | 3.74 | 7.92 | 5.63 |
| waiting falls | 5.38 | 3.78 | 8.16 | 5.69 |
| steer rises | 5.65 | 3.85 | 8.58 | 5.80 |
| steer_b falls | 5.80 | 3.88 | 8.83 | 5.82 |
| lift rises | 6.09 | 4.08 | 9.37 | 6.24 |

The schematic column is the same deck with `--schematic`. Before the NAND's drivers were widened (fired pull-ups
W=2, waiting pull-downs W=2, steer and steer_b drivers W=6, the release stack W=3 and steer_b's pull-up
W=4), out_b got its free track and the second chain stage moved, the extracted core took 7.6 ns at tt and
11.9 ns at slow, most of the excess in the NAND's fired, waiting and steering nodes. Of the 1.9 ns that the extracted
core still adds at tt, 0.7 ns is out_b's wiring inside the trip cluster and 0.7 ns the NAND and the
steering lines. The runner-up's lowest fg comes as the winner's fb falls,
because the winner's kick pulls every fg down by about 1 mV through lift and the lift step follows, so
the NAND's delay has little effect on the margin.

## Ports of wta8_core

| port | direction | level | notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | core supply |
| vpre | input | 1.0 to 1.4 V | precharge voltage, through its source impedance |
| iin[7:0] | input | 0 to 2 uA sunk | pin 0.70 to 1.02 V at zero input and at most 1.22 V at 2 uA over the corners, up to 1 pF of line; must be stable from the falling clk edge before the window until valid |
| pre | input | logic | high: precharge and steer to vdd |
| win[7:0] | output | logic | one-hot, held until the next precharge |
| decided | output | logic | rises after the first win bit (4.3 ns at tt on the schematic in `benches/blocks/logic.sp`, longer on the drawn core) |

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
3.4 ns of clk, because the core's steering switches follow it by 1.53 ns at slow in the schematic
logic bench, within the 5 ns that the decision-time budget gives. On the extracted core the release takes
longer: the model bench's t_rel, from the clock edge through the kit inverters to steer_b's rise, is
6.47 ns at slow, and the decision_time row, which includes it, holds with 94.5 ns to spare. The clear arcs through the decision copy are timed, and nothing is set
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
as reals. When pre falls, channel k crosses its trip point at t_k = t_rel + C_eff V_dif / (I_k + I_t),
where I_t is the trickle that every input carries besides its own current. The first
crossing raises its win bit and decided follows t_inh later. A channel that crosses within t_dead of the
first wins too, and nothing wins once pre is high again.

The `model` bench (`scripts/model_bench.tcl`) takes the parameters at each corner from a deck on the
extracted core with its controller, the trip probe and the kit inverters that carry pre
(`benches/model/params.sp` and `benches/model/params_low.sp`). Channel 0 carries 0.5 uA and channel 5
3% less, on a 2 us clock, and in the second deck 0.25 uA and 3% less, on a 4.4 us clock, so that even the
hot corner's 1.46 us ramp at 0.25 uA crosses inside the window. Neither compared case is used for a
parameter.

| parameter | measured as |
|---|---|
| t_rel | clock edge to steer_b rising, the release of the steering switches |
| V_trip | the trip probe's level, as in every whole-circuit deck |
| V_dif | the start of the ramp less V_trip, the start taken on the line through fg 20 and 100 ns after release |
| C_eff, I_t | from the fg slopes s = V_dif / (release to crossing) at the two currents, with s = (I + I_t) / C_eff |
| t_inh | the fg crossing to decided |
| t_dead | the fg crossing to steer_b falling |

The bench then runs the model and the controller in Icarus on the decision case (1.00 against 0.80 uA)
and on the pattern, runs the same two cases on the extracted core in its own deck
(`benches/model/transistors.sp`), and prints model.error_pct for the decision case. From the model
bench at each corner (model figures from the model, transistor figures from the extracted core):

| corner | C_eff (fF) | I_t (nA) | V_dif (V) | V_trip (V) | t_rel (ns) | t_inh (ns) | t_dead (ns) | decision, model (ns) | decision, transistors (ns) | error (%) | pattern, model (ns) | pattern, transistors (ns) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 399.4 | 19.3 | 0.558 | 0.663 | 4.57 | 14.48 | 4.53 | 237.5 | 239.2 | 0.73 | 170.6 | 171.8 | 0.71 |
| slow | 450.4 | 11.3 | 0.729 | 0.689 | 6.47 | 21.90 | 7.43 | 352.9 | 354.3 | 0.39 | 253.0 | 253.6 | 0.23 |
| fast | 356.0 | 22.1 | 0.396 | 0.632 | 3.78 | 11.48 | 3.08 | 153.0 | 154.8 | 1.14 | 110.9 | 112.3 | 1.27 |
| hot | 454.4 | 11.4 | 0.845 | 0.578 | 4.71 | 14.39 | 2.59 | 398.5 | 401.4 | 0.73 | 281.7 | 284.4 | 0.96 |

The fitted I_t is the trickle less what the benches' 100 Mohm source resistance takes from each pin
(about 9 to 12 nA at the pin's level), because the compared cases carry the same resistance. Taken from
the 0.5 uA slope alone, C_eff would fold the trickle in and leave the model 1.3 to 2.9% fast on the same
runs. t_dead at 0.5 uA is shorter than
the dead time that the whole-circuit decks print at 1 uA, because on a slow ramp F's output reaches the
first chain stage's level (about 0.6 V) before fg reaches the probe's trip point, taken at vdd/2.
`tests/model.tcl` checks the figure reading, the parameter arithmetic, the parameter deck's
measurements on stand-in waveforms of known answer (and one with twice the slope), and the model in
Icarus against 5 ns + 400 fF x 0.5 V / 1 uA + 10 ns, with C_eff doubled, with no crossing in the window
and with a parameter missing. It also checks the two-slope fit on known answers in both orders, with the
currents swapped against their slopes and with the same current twice, and the model with a trickle of
25 nA and of -10 nA against hand-computed times.

## Running it

```
make demo              # the pattern through the whole circuit at tt: winner, index and decision time
make layout            # the drawn core and trip cell, build/layout/*.gds
make layout-caps       # each channel's extracted capacitance on fg and x, and its spread
make leakage-table     # off-state leakage of every device on x, fg and iout at fast and hot
make offset-budget     # one channel's offset sigma group by group at tt and fast, outside CI (about 9 minutes)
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
readers, `tests/noise.tcl` the noise estimate, `tests/datasheet.tcl` the sweeps' collection,
`tests/line.tcl` the input_step deck's line figures (`benches/common/line.ctl`), `tests/near_tie.tcl`
the near_tie deck's reading (`benches/common/near_tie.ctl`), `tests/dead_time.tcl` the dead_time deck's
step times (`benches/common/dead_time.ctl`), `tests/tbias.tcl` the tbias excursion
(`benches/common/excursion.ctl`), `tests/offset_budget.tcl` the offset budget and
`tests/leakage_table.tcl` the leakage table, and then come the tests of the capacitance report and of
the schematic check. It prints each channel's extracted capacitance and the leakage table. The tests need the project's sign-off command `signoff`, which supplies the kit's models,
corners and mismatch seeds to the decks and extracts the drawn cells. Only SIGNOFF PASS, its last line,
is signed off. While a row of the specification stands in `signoff/pending` the run ends SIGNOFF OPEN.
`make test` also needs ngspice 45 with its vlnggen script and g++, Icarus Verilog, Verilator for the
lint and the decks' controller, Magic, KLayout and netgen for the layout, xschem for the schematic check, OpenROAD, Yosys and
OpenROAD-flow-scripts under FLOW_HOME for the flow, and sky130A under PDK_ROOT. The controller runs inside
the decks as a Verilator model in ngspice's d_cosim, built by `make cosim`; through Icarus the same deck
gave different controller outputs from run to run (doc/failures.rst). `make datasheet` also needs gnuplot, which CI
does not use.

Five planted faults run in `signoff run`, each a patch applied to a copy.

| patch | slip | caught by |
|---|---|---|
| `tests/faults/swapped_steering.patch` | channel 3's steering gates exchanged in the schematic and the layout alike, with `make layout` | function_typical on the extracted core (LVS still matches) |
| `tests/faults/c3_units_extra.patch` | C3 with four units too many in every channel, in the cell and the layout script alike, with `make layout` | decision_time at hot (493.5 ns) |
| `tests/faults/trickle_gate_on_vdd.patch` | channel 3's trickle gate joined to the vdd line instead of tbias, in the schematic and the layout alike, with `make layout` | input_step at every corner, where channel 3's line is still 0.41 to 0.44 V short when its window opens (LVS still matches) |
| `tests/faults/multi_from_decided.patch` | multi decoded from the decision copy, which precharge clears, instead of the frame copy | controller_bench (the tie cases) |
| `tests/faults/fb_via_missing.patch` | channel 5's fb via left out of the layout alone, with `make layout` | LVS of `signoff/wta8_core.toml` |

The C3 fault moves C_eff, so the model's figures follow it, and model_agreement is not its catching
row.

## Open items

`signoff/pending` lists what is still unmet, and none of it gates a row of the specification.

| item | figure |
|---|---|
| line_charge_hot, stretch | 6.04 ns x I of charge still lacking after a step from zero at hot, against 5 ns, from the mirror's diode node; the four attempts are in doc/failures.rst |
| line_saturation at the fs hot crossing | the buffer has 70 mV of V_SD at 1 uA (fs, 1.62 V, 125 C), under its 0.1 V; input_step's own windows hold there, but a channel stepping from zero behind 1 pF against a rival falling from 2 uA to 5% below it fails, the rival being named with valid, and with vpre 1.0 V it fails at 8% as well, in runs that no command of the project makes (no deck has these windows yet) (doc/crossings.rst) |
| trickle at the ff cold crossing | 51.1 nA (ff, 1.98 V, -40 C, line bench), over the 35 nA that trickle_fast holds at the fast corner; the whole-circuit decks have no error there (doc/crossings.rst) |
| input_step at 125 C with vpre 1.0 V | failing in runs that no command of the project makes: at the ff hot low-supply crossing (ff, 1.62 V) and at tt, 1.8 V, two inputs 5% apart that step behind 1 pF both latch and multi is flagged; the input_step deck at that crossing has 0 errors with a runner-up margin of -14.3 mV and a race figure of 0.73 V; not mended (doc/crossings.rst) |
| warm_up | the power-up warm-up of design review R23 and R34, not built yet |

A whole `.ci/run` on a clean clone took 15.7 minutes on 8 cores (`make test` 940 s, of which the spec
rows of signoff/wta8.toml took 745 s and its four faults 115 s). The 5% row under mismatch at four
corners (64 runs) accounts for most of the growth from 11 minutes.
