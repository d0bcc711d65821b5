* model parameter measurements: stand-in waveforms of known answer
* The clock edge is at 1.0005 us, steering releases 5 ns later and fg falls 1 mV/ns from 1.2 V to the
* probe's 0.6 V, which it reaches 600 ns after release; decided follows the crossing by 15 ns and
* steer_b falls 7 ns after it. With stand_in_low.sp (0.25 uA, 1100 ns) that is C_eff 550 fF, I_t 50 nA and
* V_dif 0.6 V.
Vdd vdd_core 0 1.8
Vclk clk 0 pwl(0 0 1u 0 1.001u 1.8)
Vramp ramp 0 pwl(0 1.2 2u 0.2)
Vprobe probe_out 0 pwl(0 0 1.1995u 0 1.2005u 1.8)
Vdecided decided 0 pwl(0 0 1.6200u 0 1.6210u 1.8)
Vwin5 win5 0 0
Xdut stand_in_core

.subckt stand_in_core
Vsteer_b steer_b 0 pwl(0 0 1.005u 0 1.006u 1.8 1.6120u 1.8 1.6130u 0)
Vfg xch0_fg 0 pwl(0 1.2 1.0055u 1.2 1.6055u 0.6 1.6155u 0.2)
.ends

.control
tran 0.5n 2u
let period = 2u
let current = 0.5u
.include $ROOT/benches/model/params.ctl
.endc
.end
