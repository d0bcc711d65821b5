# wta8 datasheet

wta8 is an eight-input current-mode winner-take-all for SKY130 (sky130A). Once per clock cycle it names
the largest of eight sunk input currents as a one-hot code and, through its controller, as a 3-bit index
with a valid bit. It separates inputs 5% apart at 1 uA and decides within 450 ns of the clock edge.

Each input pin is held by a line buffer, a pfet common-gate stage with a trickle of 20 to 31 nA from the
supply, so that the template's summing line hardly moves when its current steps. The current is then
copied by a self-cascode NMOS mirror and discharges a quasi-floating gate (fg) through a
coupling capacitor, so every channel ramps at a rate set by its own current. The first channel whose fg
reaches the trip point of its inverter latches through a small capacitor from its own feedback node. A
global NAND then steers every channel's current to the supply, which freezes the losers above their trip
point, and lifts every fg by about 90 mV, so a runner-up that was just behind moves away from its trip
point. Once lift has risen, the trip inverter's pull-up is cut in every channel that has not latched.
The controller precharges the core while the clock is low and registers the win bits on the
core's own strobe, decided.

Unless a line says otherwise, the figures below come from ngspice on the extracted layout of the core
(Magic's capacitance extraction), with the controller running as a Verilator model in ngspice's d_cosim and
kit inverters carrying pre into the core.

## Ports

The core, wta8_core:

| port | direction | level | notes |
|---|---|---|---|
| iin0 to iin7 | input | 0 to 2 uA, sunk | pin 0.70 to 1.02 V at zero input and at most 1.22 V at 2 uA at the four corners (1.245 V at sf cold), up to 1 pF of line |
| pre | input | logic | high: precharge, every current steered to vdd |
| win0 to win7 | output | logic | one-hot, held until the next precharge |
| decided | output | logic | rises after the first win bit (4.3 ns at tt on the schematic in `benches/blocks/logic.sp`, longer on the drawn core) |
| vpre | input | 1.0 to 1.4 V | precharge level of fg, through its source impedance |
| vdd, vss | supply | 1.62 to 1.98 V | core supply |

The controller, wta8_ctrl (sky130_fd_sc_hd):

| port | direction | meaning |
|---|---|---|
| clk | input | frame clock, 1 MHz nominal, 50% duty; the rising edge opens the window |
| rst_n | input | asynchronous reset, low active; pre stays high until the first rising edge after release |
| decided, win[7:0] | input | from the core |
| pre | output | to the core through an inv_1 and an inv_4 |
| index[2:0], valid | output | the winner, registered on decided, cleared by precharge |
| result_index[2:0], result_valid | output | the frame's winner, registered at the falling edge and held for a cycle |
| none, multi | output | the frame had no decision, or more than one winner |

## Operating range

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| vpre | 1.0 to 1.4 V, through 1 kohm in every bench |
| input current | 0 to 2 uA per channel, from sources of finite output impedance (100 Mohm with 100 fF in every bench) |
| input line | up to 1 pF on every input, held in the input_step row at every corner. At 125 C with vpre 1.0 V two inputs 5% apart that step behind it can both latch (multi flagged), and at the fs corner at 125 C a step from zero behind it can lose to a falling rival (doc/crossings.rst) |
| clock | 1 MHz; 2 MHz is met at tt as a stretch row |

Inputs must change at the falling clock edge and then hold until valid. Each input's line must settle
within the 500 ns of precharge (see Input timing).

## Results

Every row of the specification at every corner it names. The corners are tt (1.8 V, 27 C, vpre 1.2 V),
slow (ss, 1.62 V, -40 C, res and cap high, vpre 1.4 V), fast (ff, 1.98 V, 125 C, res and cap low,
vpre 1.0 V) and hot (ff, 1.62 V, 125 C, res and cap high, vpre 1.4 V). The run is
`signoff run signoff/wta8.toml`, which CI makes on every landing. Mismatch rows use 16 fixed seeds at
each of their corners.

| row | limit | tt | slow | fast | hot | source |
|---|---|---|---|---|---|---|
| pattern, channel 5 the only winner (errors) | 0 | 0 | 0 | 0 | 0 | extracted |
| function_typical, every channel wins in turn (errors) | 0 | 0 | | | | extracted |
| resolution, 1.00 against 0.95 uA (errors) | 0 | 0 | | | | extracted |
| resolution_mismatch, 1.00 against 0.92 uA (errors) | 0 | 0 | 0 | 0 | 0 | extracted, with the kit's mismatch |
| decision_time, top input 1 uA (ns) | 450 | 240.5 | 355.5 | 156 | 402.5 | extracted |
| hot_leakage, all inputs zero for 1 us (trips) | 0 | | | 0 | | extracted |
| power, 1 MHz, inputs 0.9 to 1.1 uA (uW) | 40 | 30.9 | | | | extracted |
| model_agreement, decision time (%) | 10 | 0.73 | 0.39 | 1.14 | 0.73 | model against extracted |
| controller_bench (failures) | 0 | 0 | | | | Icarus, controller and model |
| controller_slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.109 | | | | routed controller, OpenSTA |
| controller_routed, routing DRC and antenna (violations) | 0 | 0 | | | | routed controller |
| resolution_3pct, stretch, 1.00 against 0.97 uA (errors) | 0 | 0 | | | | extracted, with the kit's mismatch |
| clock_2mhz, stretch, the pattern at 2 MHz (errors) | 0 | 0 | | | | extracted |

The 3% stretch row gates nothing. Its 16 seeds have no error, but 3% stands only 1.6 to 2 pair sigmas
clear of the dead zone (see Offset), so a larger sample would show misses and the figure is not claimed.

The project's own rows hold the input line, the trickle bias, near-ties, 5% under mismatch and the
leakage. They are not the specification's, and once met they gate CI like the rest.

| row | limit | tt | slow | fast | hot | source |
|---|---|---|---|---|---|---|
| input_step, steps behind 1 pF more on every input (errors) | 0 | 0 | 0 | 0 | 0 | extracted |
| resolution_5pct_mismatch, 1.00 against 0.95 uA (errors) | 0 | 0 | 0 | 0 | 0 | extracted, with the kit's mismatch |
| near_tie, win bits and fb off the rails at a falling edge (nodes) | 0 | 0 | | 0 | | extracted |
| near_tie_outcomes, windows with neither one right winner nor a flagged tie | 0 | 0 | | 0 | | extracted |
| tbias_excursion, the trickle bias over a frame (mV) | 2 | 0.41 | 0.39 | 0.48 | 0.48 | extracted |
| line_charge, charge lacking after a step from zero behind 1.1 pF (ns x I) | 3 | 1.17 | | | | schematic leaf cells |
| line_charge_hot, stretch, the same at hot (ns x I) | 5 | | | | 6.04 | schematic leaf cells |
| line_saturation, line buffer V_SD at 1 uA (mV) | at least 100 | 298 | 357 | 197 | 138 | schematic leaf cells |
| line_headroom, pin under vdd - 0.35 V at 2 uA (mV) | at least 0 | | 52 | | | schematic leaf cells |
| trickle_fast, mean trickle (nA) | 35 | | | 31.3 | | schematic leaf cells |
| trickle_mismatch, sigma of the eight trickles against 1 uA (%, 16 seeds) | 0.3 | | | 0.073 | | schematic leaf cells, with the kit's mismatch |
| off_leakage, worst off device on x, fg or iout against 1 uA (%) | 0.5 | | | 0.036 | 0.046 | schematic leaf cells |

line_charge_hot is missed and listed in signoff/pending. The trickle that would meet it, about 25 nA at
hot, would pass 35 nA at fast.

The drawn core measures 624.2 x 173.3 um (0.108 mm2), with eight identical channels in one orientation
and one 3 x 3 um MIM unit for every capacitor.

![drawn core](wta8_core.png)

## Decision time

The time from the clock edge to valid follows the ramp, t = t_rel + C_eff V_dif / (I + I_t) + t_inh,
where I is the top input and I_t the trickle. The points below are the extracted core and the lines are the model with its parameters
from the same corner. The sweep uses a 2 us clock so that the 0.5 uA points decide inside the window.
With a 1 MHz clock the window closes 500 ns after the edge. By the model, the top input must then be at
least 0.44 uA at tt, 0.68 uA at slow, 0.27 uA at fast and 0.79 uA at hot for a decision inside it.

![decision time against the top input](datasheet/decision_time.png)

Made by `make datasheet` from `doc/datasheet/decision_time.csv` (extracted core, `make datasheet-sweeps`)
and `doc/datasheet/model.csv` (the model bench at each corner).

| top input (uA) | tt | slow | fast | hot |
|---|---|---|---|---|
| 0.5 | 450 (447.8) | 672.5 (670.3) | 287 (284.9) | 771.5 (769.6) |
| 0.7 | 331.5 (328.6) | 492.5 (489.8) | 213 (210.2) | 562 (558.6) |
| 1.0 | 240.5 (237.5) | 355.5 (352.9) | 156 (153.0) | 402.5 (398.5) |
| 1.4 | 178.5 (175.9) | 263 (260.9) | 117 (114.3) | 295.5 (291.0) |
| 2.0 | 132 (129.3) | 193.5 (191.5) | 87.5 (84.9) | 214 (209.9) |

Decision time in ns, extracted core on a 0.5 ns grid, with the model's figure in parentheses. The
runner-up carries 0.8 of the top input and every point has a single, correct winner.

## Resolution

The runner-up's margin is the lowest level of its fg above the trip point during the window. It grows by
about 5.5 mV for every percent of separation at tt. Below about 3% the runner-up crosses V_trip before
steering starts, and the lift step alone carries it back before its own inverter regenerates, which is
why the 2% point still has no error (see Near-ties for how far such a runner-up gets).

![runner-up margin against separation](datasheet/margin_separation.png)

| runner-up below the top (%) | 2 | 3 | 4 | 5 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|---|
| runner-up margin (mV) | -3.6 | 1.8 | 7.2 | 12.7 | 18.2 | 29.3 | 40.6 |
| errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

At tt with the top input at 1.00 uA (extracted core, `make datasheet-sweeps`). The dead time is 5.5 ns
and the decision 240.5 ns at every point. Mismatch is not included here, so these margins are what is
left for it. The resolution_mismatch row holds 8% and the resolution_5pct_mismatch row 5% over 16 seeds
at every corner, and the 3% stretch row passes its 16 seeds at tt.

## Near-ties

The near_tie deck puts channels 2 and 3, side by side, at 1.00 uA against 0.5 to 4% less, one separation
a window, with the larger input alternating between them. From 1% upward every window ends with the
single right winner at tt and at fast. At 0.5% both channels latch, and the controller flags multi after
the falling edge. In every window every win bit and fb is within 10% of vdd of a rail 2 ns before the
falling edge (the near_tie row), so a near-tie ends either decided or flagged, never with a win bit at
a middle level.

| separation (%) | 0.5 | 1 | 1.5 | 2 | 2.5 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| outcome at tt and fast | both latch, multi | one winner | one winner | one winner | one winner | one winner | one winner |
| race figure at tt (mV) | latched | 1.9 | 1.4 | 1.4 | 1.3 | 1.4 | 1.3 |
| race figure at fast (mV) | latched | 199 | 26 | 4.7 | 2.0 | 1.6 | 1.4 |

The race figure is the runner-up's highest out_buf, the output of its second chain stage, which swings
the full supply when a channel latches. A runner-up whose fg dips under V_trip before steering starts
shows a negative margin, and the lift step carries it back before its own inverter regenerates. The
race figure tells how far it got, and it stays under 3.4 mV in every row's deck. From `signoff run
signoff/wta8.toml` (extracted core, no mismatch).

## Offset

`make offset-budget` runs one channel's schematic leaf cells with one group's mismatch on at a time, at
tt and fast with fixed seeds (128 channels at tt, 48 at fast), and takes each group's sigma of the time
to fb at 1 uA as an input offset in percent of 1 uA. Its sampling error is about 6% of each figure at
tt and 11% at fast. Adding the bias block's decoupling pfet, whose own mismatch the decks keep off,
still moved the figures by up to 20% at fast, so the seeds give other draws once the netlist changes.
Both tables were made again with it in place. The tables are in `doc/datasheet/offset_budget_l03.csv` and
`doc/datasheet/offset_budget_l1.csv`, written by that target with the steering switches at L 0.3 and
at L 1.

| group (offset sigma, % of 1 uA) | tt, L 0.3 | fast, L 0.3 | tt, L 1 | fast, L 1 |
|---|---|---|---|---|
| mirror bottom pair (M1, M3) | 0.586 | 0.473 | 0.587 | 0.475 |
| trip nfet MN | 0.534 | 0.777 | 0.535 | 0.780 |
| steering switches | 0.176 | 0.232 | 0.065 | 0.087 |
| mirror top pair (M2, M4) | 0.188 | 0.160 | 0.188 | 0.162 |
| first chain stage and pull-up cut gate | 0.170 | 0.263 | 0.170 | 0.263 |
| pull-up pfets MP1, MP2 | 0.118 | 0.181 | 0.118 | 0.182 |
| trickle pfet | 0.061 | 0.056 | 0.061 | 0.056 |
| MIM capacitors | 0.032 | 0.030 | 0.032 | 0.030 |
| resets and pseudo-resistor | 0.020 | 0.033 | 0.020 | 0.033 |
| line buffer | 0.003 | 0.002 | 0.003 | 0.002 |
| later chain stages and win buffer | 0.006 | 0.015 | 0.006 | 0.015 |
| one channel, every group on | 0.872 | 1.077 | 0.864 | 1.050 |
| a pair | 1.233 | 1.523 | 1.222 | 1.486 |

MN's share is its threshold sigma over vpre - V_trip, which is only about 0.37 V at fast. The steering
switches' share is the charge that their threshold difference moves between iout and x when the window
opens. At L 1 it falls to 0.065% at tt. On the schematic iout carries about 9 fF; the extracted core
adds about 16 fF of wiring there, so the switches' share on the drawn core is larger than these
figures, and the offset budget has not been run on the extracted core. The bias branch is common to
every channel and stays off.

The dead zone, the separation under which the runner-up latches as well, is 0.5 to 1% (Near-ties). At
tt a pair's sigma is 1.22%, so 5% stands 3.3 to 3.7 pair sigmas clear of the dead zone, and at fast,
with 1.49%, 2.7 to 3.0. The resolution_5pct_mismatch row has no error in 16 seeds at any corner. 3%
stands 1.6 to 2 pair sigmas clear at tt, so about one seed in ten to twenty should miss, and three sigma
at 3% would need a channel sigma under about 0.59%, which the mirror's bottom pair alone takes up. The mirror
cannot grow (four times its area puts about 2 pF on g), and a larger MN costs regeneration and the 5%
margin, so neither changes.

## Dead-time budget

A runner-up a fraction d below the winner is safe when d - t_dead / t_w exceeds about three times the
crossing-time sigma between two channels, where t_w is the winner's ramp. Every channel integrates its
input and the trickle, so in the ramp 1.00 against 0.92 uA is only 0.08 / (1 + I_t) apart. The table
takes the design budget of 1.603% a pair (mirror 0.85% a side, V_trip 1.7 mV, MIM under 0.1%, the
trickles' 0.073%, by the trickle_mismatch row).

| figure | tt | slow | fast | hot |
|---|---|---|---|---|
| trickle I_t (nA, line bench) | 29.3 | 22.7 | 31.3 | 20.6 |
| separation in the ramp, 1.00 against 0.92 uA (%) | 7.77 | 7.82 | 7.76 | 7.84 |
| ramp at 1 uA, C_eff V_dif / (I + I_t) (ns, model bench) | 218.5 | 324.5 | 137.8 | 379.5 |
| dead time the budget allows, (d - 3 sigma) t_w (ns) | 6.5 | 9.8 | 4.1 | 11.5 |
| dead time at 1 uA (ns, decision deck, extracted) | 5.5 | 8.5 | 4.0 | 5.0 |
| margin the budget leaves (ns) | 1.0 | 1.3 | 0.1 | 6.5 |
| separation left at the runner-up's crossing, in pair sigmas | 3.28 | 3.24 | 3.03 | 4.07 |
| runner-up margin, worst of 16 seeds (mV, resolution_mismatch) | 17.7 | 22.0 | 9.3 | 38.6 |

With the NAND's wider drivers the 8% row now holds three sigma at every corner by this budget, which
counts the whole dead time against the runner-up. The near_tie deck shows that the lift step rescues a
runner-up well inside t_dead / t_w (2.5% at tt), so the real dead zone is the 0.5 to 1% above.

## Power

The core supply carries the eight mirrored currents with their trickles, the trickles themselves and
their bias branch, the trip inverters' pull-ups until the decision cuts every loser's, and the switching
of the logic and of the winner's capacitors. The input current itself is excluded.

![core power against clock](datasheet/power_clock.png)

| clock (MHz) | 0.5 | 1 | 2 |
|---|---|---|---|
| core power (uW) | 23.3 | 30.9 | 46.2 |

At tt and 1.8 V with eight inputs from 0.90 to 1.10 uA (extracted core, `make datasheet-sweeps`). The
limit of 40 uW applies at 1 MHz. Before the pull-ups were cut the core drew 36.7 uW there. At 2 MHz the
pattern is still decided correctly (the clock_2mhz stretch row) but the core draws 46.2 uW.

## Input timing

A template's summing line adds its capacitance to the input. Inputs change at the falling clock edge,
so the line has the 500 ns of precharge to settle. The line buffer holds the pin one V_SG of its pfet
above vss, so a step moves the pin only by the buffer's own change of V_SG, and the trickle keeps the
buffer conducting at zero input, so the mirror's diode node g starts from the trickle's level.

| figure | tt | slow | fast | hot |
|---|---|---|---|---|
| pin at zero input (V) | 0.925 | 1.023 | 0.780 | 0.699 |
| pin at 1 uA (V) | 1.102 | 1.191 | 0.968 | 0.907 |
| pin at 2 uA (V) | 1.135 | 1.218 | 1.013 | 0.968 |
| buffer V_SD at 1 and 2 uA (mV) | 298, 217 | 357, 288 | 197, 102 | 138, 58 |
| trickle (nA) | 29.3 | 22.7 | 31.3 | 20.6 |
| mirrored charge lacking after a step from zero behind 1.1 pF (ns x I) | 1.17 | 0.30 | 3.70 | 6.04 |

From the line bench (`benches/blocks/line.sp`, schematic leaf cells, in `signoff run`). At 2 uA the pin
stays at least 52 mV under vdd - 0.35 V at slow and 25 mV at the sf cold crossing (doc/crossings.rst).
At hot the buffer is in triode at 2 uA. Most of what a step still lacks when the window opens is g
settling through the 0.5 pF of the mirror's gates, not the line.

The table below gives the largest capacitance added to every input, beside the benches' 100 fF, at
which a channel stepping from zero to 1 uA at the falling edge still beats a steady 0.95 uA.

| corner | largest added capacitance | step's decision time | steady input's decision time | first loss |
|---|---|---|---|---|
| tt | 1.4 pF | 248 ns | 239.5 ns | 1.5 pF |
| slow | 1.7 pF | 365.5 ns | 355 ns | 1.8 pF |
| fast | 1.0 pF | 159 ns | 155 ns | 1.1 pF |
| hot | 1.2 pF | 417.5 ns | 401.5 ns | 1.3 pF |

The steady input's decision time is that of a steady 1 uA against 0.95 uA with the same capacitance
added. At the first loss no valid comes or the steady 0.95 uA channel wins. Before the line buffer the
limit was 75 fF at tt, 125 fF at slow and 100 fF at hot. These come from `make datasheet-sweeps`
(`benches/datasheet/input_settle.sp`, extracted core, 100 fF steps near the limit). The input_step row
holds steps from zero, between nonzero levels and against a falling rival with 1 pF at every corner.

A line with zero input at power-up is charged by the trickle alone and needs tens of microseconds to
reach its level. No warm-up holds the results back yet (design review R23).

## Noise

ngspice has no periodic noise analysis, so the noise at the decision is an estimate from .noise. The
mirror's output current noise is taken from a .noise run of the mirror cell at 1 uA (schematic, without
the line buffer, whose trickle pfet adds noise that this estimate leaves out) and
integrated over the ramp, its white part as S T / 2 and its flicker part through the integrate-and-dump
window. The fg reset leaves kT/C on the whole fg capacitance. Each is turned into a crossing-time sigma
at 1 uA, as a share of the ramp.

| figure | tt | hot |
|---|---|---|
| ramp at 1 uA, clock edge to the fg crossing (extracted) | 222.5 ns | 382.5 ns |
| mirror output noise at 1 kHz and 1 MHz | 1.64 and 0.61 pA/rtHz | 1.50 and 0.65 pA/rtHz |
| flicker corner | 8.9 kHz | 5.6 kHz |
| white charge over the ramp, and its crossing-time sigma | 0.195 fC, 0.088% | 0.280 fC, 0.073% |
| flicker charge above 1 kHz, and its crossing-time sigma | 0.041 fC, 0.018% | 0.058 fC, 0.015% |
| fg capacitance (MIM and extracted) | 1.93 pF | 2.25 pF |
| fg reset kT/C, and its crossing-time sigma | 46.3 uV, 0.009% | 49.4 uV, 0.006% |
| one channel, root sum of squares | 0.090% | 0.075% |
| between two channels | 0.127% | 0.106% |

The mirror is held at the winner's iout level at its crossing (0.912 V at tt, 0.583 V at hot). These
come from `make datasheet-sweeps` (`benches/datasheet/mirror_noise.sp` and
`scripts/noise_estimate.tcl`). They leave out flicker noise below 1 kHz, which moves a channel's current as a slow drift, much as
mismatch does, and the x reset's kT/C. Beside them, the separation to resolve is 5% and the offset
between two channels is 1.22% at tt (see Offset).

The noise between two channels is about forty times below the 5% separation and about ten times
below the offset, so mismatch sets the resolution.

## Model

`rtl/wta8_model.sv` is the timed real-number model. Its parameters come from decks on the extracted core
at each corner, with one channel at 0.5 uA and then at 0.25 uA and another 3% below it, so that C_eff and
the trickle I_t come from two slopes. It is compared on the 1 uA decision case, which no parameter comes
from. The fitted I_t is the trickle less what the benches' 100 Mohm source resistance takes from each pin.

| corner | C_eff (fF) | I_t (nA) | V_dif (V) | V_trip (V) | t_rel (ns) | t_inh (ns) | t_dead (ns) | model (ns) | extracted (ns) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 399.4 | 19.3 | 0.558 | 0.663 | 4.57 | 14.48 | 4.53 | 237.5 | 239.2 | 0.73 |
| slow | 450.4 | 11.3 | 0.729 | 0.689 | 6.47 | 21.90 | 7.43 | 352.9 | 354.3 | 0.39 |
| fast | 356.0 | 22.1 | 0.396 | 0.632 | 3.78 | 11.48 | 3.08 | 153.0 | 154.8 | 1.14 |
| hot | 454.4 | 11.4 | 0.845 | 0.578 | 4.71 | 14.39 | 2.59 | 398.5 | 401.4 | 0.73 |

From the model bench (`scripts/model_bench.tcl`, run by `signoff run` at each corner and collected
into `doc/datasheet/model.csv` by `make datasheet-sweeps`). The decision times are from the clock edge
to valid at 1 uA against 0.8 uA, on a 1 MHz clock.

## Stability and start-up

The core has no feedback amplifier and no self-biased block, so it has no stability or start-up row. The
only feedback is the latch through C2, which is meant to run away. The trip inverter's pull-up is a long
pfet with its gate on a rail, so it needs no bias branch. The trickle's one bias branch is a stack of long
nfets with their gates at vdd into a pfet diode, which conducts as soon as the supply is up and has no
loop. Besides its own input, every channel carries only that trickle.

## Controller

The controller routes with no violation and no negative slack at the slow and fast corners with a 5%
derate. Its worst slack is 0.109 ns, a hold check from win to the decision copy at the fast corner. It
has 118 cells besides fill and taps, in 1565 um2. The flow's power report, with its default switching
activity, gives 3.8 uW at slow and 5.7 uW at fast, on the logic supply.
