wta8_qfg block bench: trip point, regeneration, kick, lift and reset, through the real neighbours
.option num_threads=1

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
* the trip cell has its own supply so that its pull-up current can be read
Vddt vddt 0 {vdd}
Vpre vpre_src 0 {vpre}
Rpre vpre_src vpre 1k

* precharge through kit inverters, released at 400 ns
Vctl ctl 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)
Xpre1 ctl 0 0 vbench vbench pre_n sky130_fd_sc_hd__inv_1
Xpre2 pre_n 0 0 vbench vbench pre sky130_fd_sc_hd__inv_4

* inputs 5% apart, Norton sources
Iina 0 iina 1.00u
Rna iina 0 100meg
Cna iina 0 100f
Iinb 0 iinb 0.95u
Rnb iinb 0 100meg
Cnb iinb 0 100f

* two driven channels: mirror, steering, cell and buffer
XMA iina iouta 0 wta8_mirror
XSA iouta xa vdd steer steer_b 0 wta8_steer
XA xa fga fba lift rst rst_b vpre vdd 0 wta8_qfg
XBA fba wina vdd 0 wta8_buffer
XMB iinb ioutb 0 wta8_mirror
XSB ioutb xb vdd steer steer_b 0 wta8_steer
XB xb fgb fbb lift rst rst_b vpre vdd 0 wta8_qfg
XBB fbb winb vdd 0 wta8_buffer

* two idle channels for the reset and the lift step
* Their gates start 0.3 V above and below vpre, and rst is high from t = 0.
XMC 0 ioutc 0 wta8_mirror
XSC ioutc xc vdd steer steer_b 0 wta8_steer
XC xc fgc fbc lift rst rst_b vpre vdd 0 wta8_qfg
XBC fbc winc vdd 0 wta8_buffer
XMD 0 ioutd 0 wta8_mirror
XSD ioutd xd vdd steer steer_b 0 wta8_steer
XD xd fgd fbd lift rst rst_b vpre vdd 0 wta8_qfg
XBD fbd wind vdd 0 wta8_buffer
.ic v(fgc)={vpre+0.3} v(fgd)={vpre-0.3}

* inhibition and steering
* The other four fb inputs stand for channels that have not fired.
Xnand pre fba fbb fbc fbd vdd vdd vdd vdd rst rst_b steer steer_b lift vdd 0 wta8_nand

* wiring of the drawn core, as estimated for the channel
Cxa xa 0 40f
Cxb xb 0 40f
Cxc xc 0 40f
Cxd xd 0 40f
Cfga fga 0 17f
Cfgb fgb 0 17f
Cfgc fgc 0 17f
Cfgd fgd 0 17f
Cfba fba 0 25f
Cfbb fbb 0 25f
Cfbc fbc 0 25f
Cfbd fbd 0 25f
* the other four channels' lift capacitors and the global wires
XClift lift 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=4 mult=4
Cw_lift lift 0 45f
Cw_steer steer 0 45f
Cw_steer_b steer_b 0 45f
Cw_rst rst 0 45f
Cw_rst_b rst_b 0 45f
Cwina wina 0 20f
Cwinb winb 0 20f
Cwinc winc 0 20f
Cwind wind 0 20f

* trip cell, its fg on vpre and rst low so that its pull-up is on
XT vddt vpre fbt 0 0 vddt vpre vddt 0 wta8_qfg

.control
set num_threads=1

* trip point and pull-up current at trip
save v(vdd) v(vpre) v(xt.out) vddt#branch
dc Vpre 0.3 1.0 0.5m
let vhalf = 0.5*v(vdd)[0]
let vlow = 0.1*v(vdd)[0]
let isupply = -vddt#branch
meas dc vtrip_v find v(vpre) when v(xt.out)=$&vhalf fall=1
* Read the pull-up at out = 0.1 vdd, where the first stage draws nothing. Its
* larger V_SD there makes the figure read high at fast.
meas dc itrip find isupply when v(xt.out)=$&vlow fall=1
let itrip_ua = itrip*1e6
set vtrip = "$&vtrip_v"
set itrip_text = "$&itrip_ua"

* decision
save v(vdd) v(vpre) v(vpre_src) v(rst) v(lift) v(steer_b) v(fga) v(xa) v(fba) v(fgb) v(fbb) v(fgc) v(fgd) v(xb.out)
tran 50p 900n 0 0.2n
let vtrip_v = $vtrip
let itrip_ua = $itrip_text
let vhalf = 0.5*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
let vlow = 0.1*v(vdd)[0]
let vedge_low = 0.05*v(vdd)[0]
let vedge_high = 0.95*v(vdd)[0]

meas tran fg_c0 find v(fgc) at=0
meas tran fg_d0 find v(fgd) at=0
meas tran vpre0 find v(vpre_src) at=0
let reset_above_mv = 1000*(fg_c0-vpre0)
let reset_below_mv = 1000*(fg_d0-vpre0)
let reset_err_c = abs(v(fgc)-v(vpre))
let reset_err_d = abs(v(fgd)-v(vpre))
meas tran err_c find reset_err_c at=399n
meas tran err_d find reset_err_d at=399n
let reset_err_mv = 1000*max(err_c, err_d)

* release of the steering switches and crossing of channel A
let t_release = -1
let t_cross = -1
let t_fb = -1
let t_steered = -1
meas tran t_release when v(steer_b)=$&vhalf rise=1
meas tran t_cross when v(fga)=$vtrip fall=1
meas tran t_fb when v(fba)=$&vhalf fall=1
meas tran t_steered when v(steer_b)=$&vhalf fall=1
let tcross_ns = 1e9*(t_cross-t_release)
let tregen_ns = 1e9*(t_fb-t_cross)
let dead_ns = 1e9*(t_steered-t_cross)

* ramp slope of channel A over its middle half
let t_early = t_release + 0.25*(t_cross-t_release)
let t_late = t_release + 0.75*(t_cross-t_release)
meas tran fg_early find v(fga) at=$&t_early
meas tran fg_late find v(fga) at=$&t_late
let slope_v_per_us = (fg_early-fg_late)/(t_late-t_early)*1e-6

* kick and lowest levels of the winner
meas tran fg_before find v(fga) when v(fba)=$&vhigh fall=1
meas tran fg_after find v(fga) when v(fba)=$&vlow fall=1
let kick_v = fg_before-fg_after
meas tran fg_min_v min v(fga) from=400n to=900n
meas tran x_min_v min v(xa) from=400n to=900n

* lift step on an idle channel
meas tran fg_lift0 find v(fgc) when v(lift)=$&vedge_low rise=1
meas tran fg_lift1 find v(fgc) when v(lift)=$&vedge_high rise=1
let lift_step_mv = 1000*(fg_lift1-fg_lift0)

* runner-up
meas tran fgb_min min v(fgb) from=400n to=900n
let margin_b_mv = 1000*(fgb_min-$vtrip)
meas tran outb_max max v(xb.out) from=410n to=900n
meas tran fbb_end find v(fbb) at=899n
let b_latched = fbb_end lt vhalf
* after the lift step the frozen runner-up must sit above the trip point
meas tran fgb_end find v(fgb) at=899n
let frozen_b_mv = 1000*(fgb_end-$vtrip)

print vtrip_v itrip_ua tcross_ns tregen_ns dead_ns slope_v_per_us kick_v fg_min_v x_min_v lift_step_mv
print margin_b_mv outb_max frozen_b_mv b_latched reset_above_mv reset_below_mv reset_err_mv
.endc
.end
