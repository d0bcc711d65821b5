wta8 off-state leakage into x, fg and iout of one channel, leaf cells
.option num_threads=1

* window levels
* x reaches 0.25 V, the winner's lowest x after its kick (0.252 V at hot in the pattern deck of
* signoff run signoff/wta8.toml, extracted), and iout follows x while the integrate switch is on.
* fg reaches 0.1 V, below the winner's lowest fg (0.195 V at fast, same run), and vpre + 0.1 V on
* an idle loser after the lift step. Below 0 V, XRN's fg side becomes a source under a positive
* gate and its junction conducts forward, which would be a broken kick budget, not leakage.
.param x_low=0.25 iout_low=0.25 fg_low=0.1 fg_high={vpre+0.1}

* supplies
Vdd vdd 0 {vdd}
Vpre vpre 0 {vpre}
Vss vss 0 0

* one sweep drives every probed node across its range
Vsweep sweep 0 0

* QFG cell with the resets off and lift low
* The resets keep their gates from the start of the ramp to the end of the window, and fb and lift
* reach fg only through C2 and C_lift, so this one cell stands for the ramp and the latched state.
Bx_qfg x_qfg 0 V = x_low + v(sweep)*(vdd - x_low)
Bfg_qfg fg_qfg 0 V = fg_low + v(sweep)*(fg_high - fg_low)
Xqfg x_qfg fg_qfg fb_qfg vss vss vdd vpre vdd vss wta8_qfg

* steering in the ramp, the away switch off
* x and iout are one net through the integrate switch.
Biout_ramp iout_ramp 0 V = iout_low + v(sweep)*(vdd - iout_low)
Xsteer_ramp iout_ramp iout_ramp vdd vss vdd vss wta8_steer

* steering after the latch, the integrate switch off and x floating low
* The away switch holds iout a threshold below vdd; we take vdd, where the integrate switch leaks most.
Bx_away x_away 0 V = x_low + v(sweep)*(vdd - x_low)
Viout_away iout_away 0 {vdd}
Xsteer_away iout_away x_away vdd vdd vss vss wta8_steer

* mirror at zero input
Biout_idle iout_idle 0 V = iout_low + v(sweep)*(vdd - iout_low)
Xmirror_idle vss iout_idle vss wta8_mirror

.control
set num_threads=1

* terminal currents
* The kit's BSIM4 instances give their channel, junction, GIDL and impact currents apart, in the
* device's own polarity (t = 1 nfet, -1 pfet) and with drain and source exchanged when vds < 0.
* These two sums are the current that leaves the named terminal into its node. The other_
* figures are the cell's port current less the listed devices, so a wrong terminal or a device
* added to a node shows there. In the ramp the integrate switch is on, and other_steer_iout is
* the leakage of its two diffusions.
define drain_out(t, vds, id, ibd, igidl, isub) -t*((vds gt 0) - (vds lt 0))*id + t*ibd - t*igidl - t*isub*(vds gt 0)
define source_out(t, vds, id, ibs, igisl, isub) t*((vds gt 0) - (vds lt 0))*id + t*ibs - t*igisl - t*isub*(vds lt 0)

set pfet = msky130_fd_pr__pfet_01v8
set nfet = msky130_fd_pr__nfet_01v8
set devices = ( m.xqfg.xrx.$pfet m.xqfg.xrp.$pfet m.xqfg.xrn.$nfet m.xqfg.xpr.$pfet )
set devices = ( $devices m.xsteer_away.xm1.$nfet m.xsteer_ramp.xm2.$nfet m.xmirror_idle.xm4.$nfet )

save v(vdd) v(vpre) v(x_qfg) v(fg_qfg) v(iout_ramp) v(x_away) v(iout_idle)
save bx_qfg#branch bfg_qfg#branch biout_ramp#branch bx_away#branch biout_idle#branch
foreach dev $devices
  save @{$dev}[id] @{$dev}[vds] @{$dev}[ibd] @{$dev}[ibs] @{$dev}[igidl] @{$dev}[igisl] @{$dev}[isub]
end
dc Vsweep 0 1 0.005

* device currents into their nodes
set dev = m.xqfg.xrx.$pfet
let xrx = drain_out(-1, @{$dev}[vds], @{$dev}[id], @{$dev}[ibd], @{$dev}[igidl], @{$dev}[isub])
set dev = m.xqfg.xrp.$pfet
let xrp = drain_out(-1, @{$dev}[vds], @{$dev}[id], @{$dev}[ibd], @{$dev}[igidl], @{$dev}[isub])
set dev = m.xqfg.xrn.$nfet
let xrn = drain_out(1, @{$dev}[vds], @{$dev}[id], @{$dev}[ibd], @{$dev}[igidl], @{$dev}[isub])
set dev = m.xqfg.xpr.$pfet
let xpr = drain_out(-1, @{$dev}[vds], @{$dev}[id], @{$dev}[ibd], @{$dev}[igidl], @{$dev}[isub])
set dev = m.xsteer_away.xm1.$nfet
let steer_xm1 = drain_out(1, @{$dev}[vds], @{$dev}[id], @{$dev}[ibd], @{$dev}[igidl], @{$dev}[isub])
set dev = m.xsteer_ramp.xm2.$nfet
let steer_xm2 = source_out(1, @{$dev}[vds], @{$dev}[id], @{$dev}[ibs], @{$dev}[igisl], @{$dev}[isub])
set dev = m.xmirror_idle.xm4.$nfet
let mirror_xm4 = drain_out(1, @{$dev}[vds], @{$dev}[id], @{$dev}[ibd], @{$dev}[igidl], @{$dev}[isub])

* worst over the sweep, and the node level where it falls
let leak_xrx_na = 1e9*vecmax(abs(xrx))
let leak_xrx_at_v = mean((abs(xrx) ge vecmax(abs(xrx)))*v(x_qfg))/mean(abs(xrx) ge vecmax(abs(xrx)))
let leak_xrp_na = 1e9*vecmax(abs(xrp))
let leak_xrp_at_v = mean((abs(xrp) ge vecmax(abs(xrp)))*v(fg_qfg))/mean(abs(xrp) ge vecmax(abs(xrp)))
let leak_xrn_na = 1e9*vecmax(abs(xrn))
let leak_xrn_at_v = mean((abs(xrn) ge vecmax(abs(xrn)))*v(fg_qfg))/mean(abs(xrn) ge vecmax(abs(xrn)))
let leak_xpr_na = 1e9*vecmax(abs(xpr))
let leak_xpr_at_v = mean((abs(xpr) ge vecmax(abs(xpr)))*v(fg_qfg))/mean(abs(xpr) ge vecmax(abs(xpr)))
let leak_steer_xm1_na = 1e9*vecmax(abs(steer_xm1))
let leak_steer_xm1_at_v = mean((abs(steer_xm1) ge vecmax(abs(steer_xm1)))*v(x_away))/mean(abs(steer_xm1) ge vecmax(abs(steer_xm1)))
let leak_steer_xm2_na = 1e9*vecmax(abs(steer_xm2))
let leak_steer_xm2_at_v = mean((abs(steer_xm2) ge vecmax(abs(steer_xm2)))*v(iout_ramp))/mean(abs(steer_xm2) ge vecmax(abs(steer_xm2)))
let leak_mirror_xm4_na = 1e9*vecmax(abs(mirror_xm4))
let leak_mirror_xm4_at_v = mean((abs(mirror_xm4) ge vecmax(abs(mirror_xm4)))*v(iout_idle))/mean(abs(mirror_xm4) ge vecmax(abs(mirror_xm4)))

* port currents that no listed off device carries
let other_qfg_x_na = 1e9*vecmax(abs(bx_qfg#branch - xrx))
let other_qfg_fg_na = 1e9*vecmax(abs(bfg_qfg#branch - xrp - xrn - xpr))
let other_steer_x_na = 1e9*vecmax(abs(bx_away#branch - steer_xm1))
let other_steer_iout_na = 1e9*vecmax(abs(biout_ramp#branch - steer_xm2))
let other_mirror_iout_na = 1e9*vecmax(abs(biout_idle#branch - mirror_xm4))

let worst_na = max(leak_xrx_na, leak_xrp_na)
foreach figure leak_xrn_na leak_xpr_na leak_steer_xm1_na leak_steer_xm2_na leak_mirror_xm4_na other_qfg_x_na other_qfg_fg_na other_steer_x_na other_steer_iout_na other_mirror_iout_na
  let worst_na = max(worst_na, $figure)
end
let worst_pct = worst_na/1000*100
let vdd_v = v(vdd)[0]
let vpre_v = v(vpre)[0]

print vdd_v vpre_v
print leak_xrx_na leak_xrx_at_v leak_xrp_na leak_xrp_at_v leak_xrn_na leak_xrn_at_v leak_xpr_na leak_xpr_at_v
print leak_steer_xm1_na leak_steer_xm1_at_v leak_steer_xm2_na leak_steer_xm2_at_v leak_mirror_xm4_na leak_mirror_xm4_at_v
print other_qfg_x_na other_qfg_fg_na other_steer_x_na other_steer_iout_na other_mirror_iout_na
print worst_na worst_pct
.endc
.end
