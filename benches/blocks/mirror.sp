wta8_mirror and wta8_steer block bench
.option num_threads=1

Vdd vdd 0 {vdd}

* gain and compliance
Iin 0 norton dc 1u
Rnorton norton 0 100meg
Cnorton norton 0 100f
Vpin norton pin 0
Xmirror pin iout 0 wta8_mirror
Vout iout 0 1.0

* off-current, inputs at zero, drain at vdd
Rnorton_off pin_off 0 100meg
Cnorton_off pin_off 0 100f
Xmirror_off pin_off iout_off 0 wta8_mirror
Vout_off iout_off 0 {vdd}

* switch to x at 2 uA, x from 0.35 V to vdd
Iin_static 0 norton_static dc 2u
Rnorton_static norton_static 0 100meg
Cnorton_static norton_static 0 100f
Xmirror_static norton_static iout_static 0 wta8_mirror
Xsteer_static iout_static x_static vdd 0 vdd 0 wta8_steer
Vx_static x_static 0 0.35

* steering drivers
* The chain copies the NAND: steer comes first and steer_b follows one inverter later, so both
* switches overlap briefly at the inhibit edge. The capacitors stand for the other switch gates
* on each net and its wiring, and give edges of 100 to 200 ps.
.param t_release = 10n
.param t_inhibit = 130n
Vhold hold 0 PWL(0 0 {t_release} 0 {t_release + 0.2n} {vdd} {t_inhibit} {vdd} {t_inhibit + 0.2n} 0)
Xsteer_driver hold 0 0 vdd vdd steer sky130_fd_sc_hd__inv_4
Xsteer_b_driver steer 0 0 vdd vdd steer_b sky130_fd_sc_hd__inv_2
Csteer_wire steer 0 40f
Csteer_b_wire steer_b 0 40f

* steered channels at 1 and 2 uA, x on 0.3 pF of MIM
* x_a starts at vdd as after precharge, with its reset already open. x_c and x_b start lower so
* that they are steered away near 1.0 V, where a loser freezes, and near 0.5 V, the foot of the
* range at 2 uA.
Iin_a 0 norton_a dc 1u
Rnorton_a norton_a 0 100meg
Cnorton_a norton_a 0 100f
Xmirror_a norton_a iout_a 0 wta8_mirror
Xsteer_a iout_a x_a vdd steer steer_b 0 wta8_steer
Xload_a x_a 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 m=1 mult=1

Iin_b 0 norton_b dc 2u
Rnorton_b norton_b 0 100meg
Cnorton_b norton_b 0 100f
Xmirror_b norton_b iout_b 0 wta8_mirror
Xsteer_b iout_b x_b vdd steer steer_b 0 wta8_steer
Xload_b x_b 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 m=1 mult=1

Iin_c 0 norton_c dc 1u
Rnorton_c norton_c 0 100meg
Cnorton_c norton_c 0 100f
Xmirror_c norton_c iout_c 0 wta8_mirror
Xsteer_c iout_c x_c vdd steer steer_b 0 wta8_steer
Xload_c x_c 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 m=1 mult=1

.ic v(x_a)={vdd} v(x_b)=1.3 v(x_c)=1.4

.control
set num_threads=1

* static figures
* Each op opens a new plot, so the readings are carried over in variables.
save v(vdd) v(pin) v(pin_off) v(iout_static) vpin#branch vout#branch vout_off#branch vx_static#branch
op
set vdd_v = "$&v(vdd)"
let off_current_pa = -vout_off#branch*1e12
let steer_drop_mv = (0.35 - v(iout_static))*1e3
set off_current_pa = "$&off_current_pa"
set steer_drop_mv = "$&steer_drop_mv"
set steer_low = "$&vx_static#branch"
set input_v_1ua = "$&v(pin)"
set iin_1ua = "$&vpin#branch"
set iout_1ua = "$&vout#branch"
alter Vx_static dc=1.0
op
set steer_high = "$&vx_static#branch"
alter Vx_static dc=$vdd_v
op
set steer_top_iout_v = "$&v(iout_static)"
alter Vout dc=0.35
op
set iout_low_1ua = "$&vout#branch"
alter Iin dc=2u
op
set iout_low_2ua = "$&vout#branch"
alter Vout dc=1.0
op
let input_v_2ua = v(pin)
let gain_error_pct = (-$iout_1ua/$iin_1ua - 1)*100
let gain_error_2ua_pct = (-vout#branch/vpin#branch - 1)*100
let compliance_error_pct = ($iout_low_1ua/$iout_1ua - 1)*100
let compliance_error_2ua_pct = ($iout_low_2ua/vout#branch - 1)*100
let input_v_1ua = $input_v_1ua
let off_current_pa = $off_current_pa
let steer_drop_mv = $steer_drop_mv
let steer_top_iout_v = $steer_top_iout_v
let steer_compliance_2ua_pct = ($steer_low/$steer_high - 1)*100
print gain_error_pct gain_error_2ua_pct input_v_1ua input_v_2ua
print compliance_error_pct compliance_error_2ua_pct off_current_pa
print steer_drop_mv steer_top_iout_v steer_compliance_2ua_pct

* steering transient
save v(vdd) v(steer) v(steer_b) v(x_a) v(x_b) v(x_c)
tran 20p 160n 0 0.5n
let vhalf = 0.5*$vdd_v
meas tran release_time when v(steer_b)=$&vhalf rise=1
meas tran inhibit_time when v(steer_b)=$&vhalf fall=1

* release: x before the edge against the ramp traced back to the edge
* The step holds the charge that the mirror draws from iout while neither switch conducts, and
* the threshold mismatch of the two switches.
let time_before = release_time - 2n
let time_ramp1 = release_time + 3n
let time_ramp2 = release_time + 6n
meas tran x_a_before find v(x_a) at=$&time_before
meas tran x_a_ramp1 find v(x_a) at=$&time_ramp1
meas tran x_a_ramp2 find v(x_a) at=$&time_ramp2
meas tran x_b_before find v(x_b) at=$&time_before
meas tran x_b_ramp1 find v(x_b) at=$&time_ramp1
meas tran x_b_ramp2 find v(x_b) at=$&time_ramp2
let release_step_a_mv = (2*x_a_ramp1 - x_a_ramp2 - x_a_before)*1e3
let release_step_b_mv = (2*x_b_ramp1 - x_b_ramp2 - x_b_before)*1e3

* inhibit: x after the edge against the ramp carried on to the edge
let time_late1 = inhibit_time - 4n
let time_late2 = inhibit_time - 1n
let time_after = inhibit_time + 5n
meas tran x_a_late1 find v(x_a) at=$&time_late1
meas tran x_a_late2 find v(x_a) at=$&time_late2
meas tran x_a_after find v(x_a) at=$&time_after
meas tran x_b_late1 find v(x_b) at=$&time_late1
meas tran x_b_late2 find v(x_b) at=$&time_late2
meas tran x_b_after find v(x_b) at=$&time_after
meas tran x_c_late1 find v(x_c) at=$&time_late1
meas tran x_c_late2 find v(x_c) at=$&time_late2
meas tran x_c_after find v(x_c) at=$&time_after
let x_inhibit_a_v = x_a_late2 + (x_a_late2 - x_a_late1)/3
let x_inhibit_b_v = x_b_late2 + (x_b_late2 - x_b_late1)/3
let x_inhibit_c_v = x_c_late2 + (x_c_late2 - x_c_late1)/3
let inhibit_step_a_mv = (x_a_after - x_inhibit_a_v)*1e3
let inhibit_step_b_mv = (x_b_after - x_inhibit_b_v)*1e3
let inhibit_step_c_mv = (x_c_after - x_inhibit_c_v)*1e3
let inhibit_steps = vector(3)
let inhibit_steps[0] = abs(inhibit_step_a_mv)
let inhibit_steps[1] = abs(inhibit_step_b_mv)
let inhibit_steps[2] = abs(inhibit_step_c_mv)
let step_max_mv = vecmax(inhibit_steps)
print release_step_a_mv release_step_b_mv
print x_inhibit_a_v inhibit_step_a_mv x_inhibit_b_v inhibit_step_b_mv
print x_inhibit_c_v inhibit_step_c_mv step_max_mv
.endc
.end
