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

Every figure below comes from the schematic (hand-written SPICE with estimated wire loads; nothing is
drawn yet), from the run `signoff run signoff/wta8.toml`. The corners are tt (1.8 V, 27 C, vpre 1.2 V),
slow (ss, 1.62 V, -40 C, res and cap high, vpre 1.4 V) and fast (ff, 1.98 V, 125 C, res and cap low,
vpre 1.0 V). Mismatch rows run 16 fixed seeds at each of their corners.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| pattern (errors) | 0 | 0 | 0 | 0 | met |
| function_typical, rotation (errors) | 0 | 0 | | | met |
| resolution, 1.00 against 0.95 uA (errors) | 0 | 0 | | | met on the schematic; layout pending |
| resolution_mismatch, 1.00 against 0.92 uA (errors, 16 seeds) | 0 | 0 | 0 | 0 | met |
| decision_time (ns) | 450 | 263 | 384.5 | 177.5 | met on the schematic; layout pending |
| hot_leakage (trips) | 0 | | | 0 | met on the schematic; layout pending |
| power (uW) | 40 | 23.8 | | | met |
| model_agreement, controller_bench, controller_slack, controller_routed | | | | | not built, listed in signoff/pending |
| resolution_3pct, stretch (errors, 16 seeds) | 0 | 0 | | | met |
| clock_2mhz, stretch (errors) | 0 | 0 | | | met |

Every whole-circuit deck also prints what the margins rest on. The dead time runs from the winner's fg
crossing V_trip to steer_b falling, the runner-up margin is the runner-up's lowest fg above V_trip in the
window, and V_trip comes from a spare QFG cell ramped in reset beside the core. The dead time is read on
a 0.5 ns grid.

| figure (pattern deck) | tt | slow | fast |
|---|---|---|---|
| V_trip (V) | 0.576 | 0.606 | 0.524 |
| dead time (ns) | 9.0 | 10.5 | 7.5 |
| runner-up margin above V_trip (mV) | 26.1 | 42.5 | 13.8 |
| winner's lowest fg (V) | 0.175 | 0.240 | 0.151 |
| winner's lowest x (V) | 0.571 | 0.205 | 0.971 |
| decision time, clock edge to valid (ns) | 186.5 | 272 | 126.5 |

The runner-up margin may go negative without an error. The runner-up then crosses V_trip just before
steering starts, and the lift step carries it back up before its own inverter has regenerated. The
resolution deck at tt shows 5.4 mV, and the 3% stretch row shows -15.6 to +3.2 mV over its 16 seeds with
no error.

Crossings run once outside CI with `signoff sim` (schematic): the pattern and resolution decks at slow
with vpre 1.0 V (0 errors, V_dif only 0.39 V), the pattern at fast with a 1.62 V supply (0 errors), and
the QFG block bench at slow with vpre 1.0 V, where fg resets from 0.3 V away to within 0.006 mV.

## Blocks

| block | file | what it does |
|---|---|---|
| wta8_mirror | cells/wta8_mirror.spice | self-cascode NMOS mirror, 1:1, bottom devices W=2 L=15 for 0.8% gain sigma |
| wta8_steer | cells/wta8_steer.spice | two NMOS switches, iout to x (gate steer_b) and to vdd (gate steer) |
| wta8_qfg | cells/wta8_qfg.spice | C1 1.47 pF, C3 0.16 pF, C2 79 fF and C_lift 20 fF from one 20 fF MIM unit; trip inverter F with an NMOS input and a long pfet pull-up; starved chain to fb; resets and pseudo-resistor |
| wta8_nand | cells/wta8_nand.spice | lift = NAND of fb[7:0], steer = pre OR lift, steer_b, and the reset drivers rst, rst_b |
| wta8_buffer | cells/wta8_buffer.spice | three tapered inverters from fb to win |
| wta8_strobe | cells/wta8_strobe.spice | OR of win[7:0] and about 4 ns of delay (tt), giving decided |
| wta8_channel | cells/wta8_channel.spice | mirror, steering, QFG cell and buffer of one channel, with wire loads |
| wta8_core | cells/wta8_core.spice | eight channels, the NAND and the strobe, with wire loads |
| wta8_ctrl | rtl/wta8_ctrl.sv | controller, synthesisable SystemVerilog |

Block figures come from the block decks under `benches/blocks/`, run one corner at a time with
`make sim BENCH=qfg CORNER=tt` (no row reads them, so `signoff run` leaves them out). At tt the QFG cell regenerates in 6.8 ns from the fg crossing to fb, its kick on fg is 0.41 V
and its lift step is 124 mV. The NAND takes 0.50 ns from fb to steer_b and the strobe 4.3 ns from win to
decided.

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
the right index or none, never a mixture of two indices.

## Running it

```
make demo      # the pattern through the whole circuit at tt: winner, index and decision time
make test      # signoff run, whole, on each configuration in signoff/
```

`make sim BENCH=rotation CORNER=slow` runs one deck at one corner while working. `make test` first runs
`tests/judge.tcl`, which feeds the window judge of the decks (`benches/common/judge.ctl`) with waveform
stand-ins of known answer, in both window orders, with a wrong expectation and with a missing net. The tests need the
project's sign-off command `signoff`, which supplies the kit's models, corners and mismatch seeds to the
decks. Only SIGNOFF PASS, its last line, is signed off. While rows stand in `signoff/pending` the run
ends SIGNOFF OPEN. `make test` also needs ngspice 45 with its Icarus co-simulation library, Icarus
Verilog, Verilator for the lint, and sky130A under PDK_ROOT. The controller runs inside the decks through
ngspice's d_cosim, compiled by `make`.

A whole `.ci/run` took about 3 minutes on 8 cores.
