* model parameter measurements, second slope: stand-in waveforms of known answer
* As stand_in.sp, but at 0.25 uA fg falls 0.6 V in 1100 ns after release; decided follows the crossing by
* 15 ns and steer_b falls 7 ns after it. The slopes 0.6 V / 1100 ns at 0.25 uA and 0.6 V / 600 ns at
* 0.5 uA give C_eff 550 fF and I_t 50 nA: (0.25 + 0.05) uA x 1100 ns = (0.5 + 0.05) uA x 600 ns.
Vdd vdd_core 0 1.8
Vclk clk 0 pwl(0 0 1u 0 1.001u 1.8)
Vramp ramp 0 pwl(0 1.2 2u 0.2)
Vprobe probe_out 0 pwl(0 0 1.1995u 0 1.2005u 1.8)
Vdecided decided 0 pwl(0 0 2.1200u 0 2.1210u 1.8)
Vwin5 win5 0 0
Xdut stand_in_core

.subckt stand_in_core
Vsteer_b steer_b 0 pwl(0 0 1.005u 0 1.006u 1.8 2.1120u 1.8 2.1130u 0)
Vfg xch0_fg 0 pwl(0 1.2 1.0055u 1.2 2.1055u 0.6 2.1155u 0.2)
.ends

.control
tran 0.5n 2.5u
let period = 2u
let current = 0.25u
.include $ROOT/benches/model/params.ctl
.endc
.end
