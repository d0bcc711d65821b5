wta8_qfg block bench: trip point, regeneration, kick, lift and reset
.option num_threads=1

* supplies
Vdd vdd 0 {vdd}
* channel A has its own supply so that its pull-up current can be read
Vdda vdda 0 {vdd}
Vpre vpre_src 0 {vpre}
Rpre vpre_src vpre 1k

* precharge through kit inverters
Vctl ctl 0 PWL(0 {vdd} 400n {vdd} 400.2n 0)
Xrstb ctl 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_2
Xrst rst_b 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2

* channels 5% apart
XA xa fga fba lift rst rst_b vpre vdda 0 wta8_qfg
XB xb fgb fbb lift rst rst_b vpre vdd 0 wta8_qfg

* idle channels for the reset test
* Their gates start 0.3 V above and below vpre, and rst is high from t = 0.
XC xc fgc fbc lift rst rst_b vpre vdd 0 wta8_qfg
XD xd fgd fbd lift rst rst_b vpre vdd 0 wta8_qfg
.ic v(fgc)={vpre+0.3} v(fgd)={vpre-0.3}

* mirror and steering drains on x
Cxa xa 0 10f
Cxb xb 0 10f
Cxc xc 0 10f
Cxd xd 0 10f

* output buffer inputs on fb
Cfba fba 0 5f
Cfbb fbb 0 5f
Cfbc fbc 0 5f
Cfbd fbd 0 5f

* inhibition: lift from the NAND of fb
Xnand fba fbb 0 0 vdd vdd lift_n sky130_fd_sc_hd__nand2_1
Xlift1 lift_n 0 0 vdd vdd lift_p sky130_fd_sc_hd__inv_1
Xlift2 lift_p 0 0 vdd vdd lift sky130_fd_sc_hd__inv_4

* steering
* The RC and the sigmoid stand in for the NAND tree and the steering switches,
* so both currents stop about 1.5 ns after lift rises.
Blift lift_copy 0 V=v(lift)
Rsteer lift_copy lift_late 2.16k
Csteer lift_late 0 1p
Benable enable 0 V=(1-v(rst)/v(vdd))*(1-1/(1+exp(-40*(v(lift_late)/v(vdd)-0.5))))
BIA xa 0 I=1.00u*v(enable)
BIB xb 0 I=0.95u*v(enable)

.control
set num_threads=1

* trip point, rst held high so fg follows vpre
save v(vdd) v(vpre) v(xa.out) vdda#branch
dc Vpre 0.3 1.0 0.5m
let vhalf = 0.5*v(vdd)[0]
let vlow = 0.1*v(vdd)[0]
let isupply = -vdda#branch
meas dc vtrip_v find v(vpre) when v(xa.out)=$&vhalf fall=1
* Read the pull-up at out = 0.1 vdd, where the first stage draws nothing. Its
* larger V_SD there makes the figure read high at fast.
meas dc itrip find isupply when v(xa.out)=$&vlow fall=1
let itrip_ua = itrip*1e6
set vtrip = "$&vtrip_v"
set itrip_text = "$&itrip_ua"

* decision
save v(vdd) v(vpre) v(vpre_src) v(rst) v(lift) v(fga) v(xa) v(fba) v(fgb) v(fbb) v(fgc) v(fgd)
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

* start of integration and crossing of channel A
let t_start = -1
let t_cross = -1
let t_fb = -1
meas tran t_start when v(rst)=$&vhalf fall=1
meas tran t_cross when v(fga)=$vtrip fall=1
meas tran t_fb when v(fba)=$&vhalf fall=1
let tcross_ns = 1e9*(t_cross-t_start)
let tregen_ns = 1e9*(t_fb-t_cross)

* ramp slope gives C_eff for the model
meas tran fg_early find v(fga) at=420n
meas tran fg_late find v(fga) at=500n
let ceff_pf = 1e12*1.00e-6*80e-9/(fg_early-fg_late)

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
meas tran fbb_end find v(fbb) at=899n
let b_latched = fbb_end lt vhalf
* after the lift step the frozen runner-up must sit above the trip point
meas tran fgb_end find v(fgb) at=899n
let frozen_b_mv = 1000*(fgb_end-$vtrip)

print vtrip_v itrip_ua tcross_ns tregen_ns ceff_pf kick_v fg_min_v x_min_v lift_step_mv margin_b_mv frozen_b_mv b_latched reset_above_mv reset_below_mv reset_err_mv
.endc
.end
