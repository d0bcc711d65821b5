* wta8 whole-circuit harness: core, controller in d_cosim, sources and probes
* Each deck sets period, tstop and its own input currents iin0..iin7.

* supplies
* The core, the pre drivers and the trip probe have their own sources, so the power bench reads the core alone.
Vcore vdd_core 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vprobe vdd_probe 0 {vdd}

* precharge voltage through its source impedance
Vpre vpre_src 0 {vpre}
Rpre vpre_src vpre_core 1k

* frame clock and reset
Vclk clk 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
Vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})

* input sources, Norton: 100 Mohm and 100 fF beside each current
Rn0 iin0 0 100meg
Cn0 iin0 0 100f
Rn1 iin1 0 100meg
Cn1 iin1 0 100f
Rn2 iin2 0 100meg
Cn2 iin2 0 100f
Rn3 iin3 0 100meg
Cn3 iin3 0 100f
Rn4 iin4 0 100meg
Cn4 iin4 0 100f
Rn5 iin5 0 100meg
Cn5 iin5 0 100f
Rn6 iin6 0 100meg
Cn6 iin6 0 100f
Rn7 iin7 0 100meg
Cn7 iin7 0 100f

* core under test
Xdut iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 win0 win1 win2 win3 win4 win5 win6 win7 decided pre
+ vpre_core vdd_core 0 wta8_core

* pin loads
Cw0 win0 0 20f
Cw1 win1 0 20f
Cw2 win2 0 20f
Cw3 win3 0 20f
Cw4 win4 0 20f
Cw5 win5 0 20f
Cw6 win6 0 20f
Cw7 win7 0 20f
Cdec decided 0 10f

* controller
Aadc [clk rst_n decided win7 win6 win5 win4 win3 win2 win1 win0]
+ [d_clk d_rst_n d_decided d_win7 d_win6 d_win5 d_win4 d_win3 d_win2 d_win1 d_win0] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
Actrl [d_clk d_rst_n d_decided d_win7 d_win6 d_win5 d_win4 d_win3 d_win2 d_win1 d_win0]
+ [d_pre d_index2 d_index1 d_index0 d_valid d_rindex2 d_rindex1 d_rindex0 d_rvalid d_none d_multi] ctrl
* The controller runs as a Verilator model. Through Icarus (ivlng) the same deck gave different
* controller outputs from run to run while its analog figures matched to the last digit.
.model ctrl d_cosim simulation="$ROOT/build/cosim/wta8_ctrl.so" delay=1n
Adac [d_pre d_index2 d_index1 d_index0 d_valid d_rindex2 d_rindex1 d_rindex0 d_rvalid d_none d_multi]
+ [pre_ctrl index2 index1 index0 valid rindex2 rindex1 rindex0 rvalid none multi] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* pre reaches the core through kit inverters, so the core sees a real edge
Xpre1 pre_ctrl 0 0 vdd_logic vdd_logic pre_n sky130_fd_sc_hd__inv_1
Xpre2 pre_n 0 0 vdd_logic vdd_logic pre sky130_fd_sc_hd__inv_4

* trip probe
* A drawn trip cell, as in every channel, takes a slow ramp on its fg, so its out crossing gives V_trip.
* rst is low so that its pull-up is on, as in a channel during the window. It has a mismatch draw of its own.
Vramp ramp 0 pwl(0 {vpre} {tstop} 0.2)
Xprobe ramp probe_out probe_out_b 0 vdd_probe 0 wta8_trip

* saved nets
.save v(vdd_core) i(vcore) v(ramp) v(probe_out) v(probe_out_b) v(xdut.steer_b) v(xdut.lift)
.save v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(decided) v(pre) v(clk)
.save v(valid) v(index2) v(index1) v(index0) v(rvalid) v(rindex2) v(rindex1) v(rindex0) v(none) v(multi)
.save v(xdut.xch0.fg) v(xdut.xch1.fg) v(xdut.xch2.fg) v(xdut.xch3.fg)
.save v(xdut.xch4.fg) v(xdut.xch5.fg) v(xdut.xch6.fg) v(xdut.xch7.fg)
.save v(xdut.xch0.x) v(xdut.xch1.x) v(xdut.xch2.x) v(xdut.xch3.x)
.save v(xdut.xch4.x) v(xdut.xch5.x) v(xdut.xch6.x) v(xdut.xch7.x)
.save v(xdut.xch0.iout) v(xdut.xch1.iout) v(xdut.xch2.iout) v(xdut.xch3.iout)
.save v(xdut.xch4.iout) v(xdut.xch5.iout) v(xdut.xch6.iout) v(xdut.xch7.iout)
.save v(xdut.xch0.xqfg.out) v(xdut.xch1.xqfg.out) v(xdut.xch2.xqfg.out) v(xdut.xch3.xqfg.out)
.save v(xdut.xch4.xqfg.out) v(xdut.xch5.xqfg.out) v(xdut.xch6.xqfg.out) v(xdut.xch7.xqfg.out)
.save v(xdut.xch0.xqfg.out_buf) v(xdut.xch1.xqfg.out_buf) v(xdut.xch2.xqfg.out_buf) v(xdut.xch3.xqfg.out_buf)
.save v(xdut.xch4.xqfg.out_buf) v(xdut.xch5.xqfg.out_buf) v(xdut.xch6.xqfg.out_buf) v(xdut.xch7.xqfg.out_buf)
