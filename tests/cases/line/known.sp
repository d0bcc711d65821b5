* line test: waveform stand-ins of known levels for the input_step figures
* tests/line.tcl appends the parameters and the control block of benches/input_step.sp. Each level that
* the figures read is held flat for at least 10 ns around its sample time.
* Channel 1 falls in window 1: its pin swings -100 mV and is 40 mV and g 20 mV above their final
* levels at the window start, so 1.1 pF x -40 mV / 0.95 uA gives -46.316 ns.
* Channel 3 steps in window 2: +130 mV, -20 mV, g -30 mV and 22 ns. In window 3 it falls by 3 mV and is
* 5 mV and g 3 mV above its final levels, -5.789 ns at 0.95 uA.
* Channel 4 rises in window 3: +70 mV, -10 mV, g -40 mV and 11 ns.
* The runner-ups' fg come within 15, 40 and 25 mV of the 0.6 V trip point in windows 1, 2 and 3.

Vpin1 iin1 0 pwl(0 1.20 1.0u 1.20 1.001u 1.15 1.49u 1.10 1.51u 1.10 1.99u 1.06 2.01u 1.06 2.5u 1.00)
Vpin3 iin3 0 pwl(0 0.95 2.0u 0.95 2.001u 1.00 2.49u 1.08 2.51u 1.08 2.99u 1.10 3.0u 1.10
+ 3.001u 1.099 3.49u 1.097 3.51u 1.097 3.99u 1.092 4.2u 1.092)
Vpin4 iin4 0 pwl(0 1.02 3.0u 1.02 3.001u 1.05 3.49u 1.09 3.51u 1.09 3.99u 1.10 4.2u 1.10)

* Channel 1 wins window 0, so a figure that reads the wrong window takes its 0.25 V.
.subckt channel1_stub
Vg g 0 pwl(0 0.90 1.0u 0.90 1.001u 0.80 1.49u 0.72 1.51u 0.72 1.99u 0.70 2.01u 0.70 2.5u 0.60)
Vfg fg 0 pwl(0 1.2 0.5u 1.2 0.75u 0.25 1.0u 0.25 1.01u 1.2 1.5u 1.2 1.9u 0.615 2.0u 0.615 2.01u 1.2
+ 2.5u 1.2 2.9u 0.9 3.0u 0.9 3.01u 1.2 3.5u 1.2 3.9u 0.9 4.0u 0.9 4.01u 1.2)
.ends

* Channel 3 wins window 2.
.subckt channel3_stub
Vg g 0 pwl(0 0.30 2.0u 0.30 2.001u 0.45 2.49u 0.62 2.51u 0.62 2.99u 0.65 3.0u 0.65
+ 3.001u 0.649 3.49u 0.648 3.51u 0.648 3.99u 0.645 4.2u 0.645)
Vfg fg 0 pwl(0 1.2 2.5u 1.2 2.75u 0.25 3.0u 0.25 3.01u 1.2 3.5u 1.2 3.9u 0.625 4.0u 0.625 4.01u 1.2)
.ends

.subckt channel4_stub
Vg g 0 pwl(0 0.55 3.0u 0.55 3.001u 0.58 3.49u 0.60 3.51u 0.60 3.99u 0.64 4.2u 0.64)
.ends

.subckt channel6_stub
Vfg fg 0 pwl(0 1.2 1.5u 1.2 1.9u 0.62 2.0u 0.62 2.01u 1.2 2.5u 1.2 2.9u 0.640 3.0u 0.640 3.01u 1.2
+ 3.5u 1.2 3.9u 0.9 4.0u 0.9 4.01u 1.2)
.ends

.subckt core_stub
Xch1 channel1_stub
Xch3 channel3_stub
Xch4 channel4_stub
Xch6 channel6_stub
.ends
Xdut core_stub
