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
