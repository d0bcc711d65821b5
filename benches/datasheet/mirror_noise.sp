* datasheet: output current noise of one channel's mirror at the crossing, and the charge on fg
* ngspice has no periodic noise analysis, so the mirror is held at the bias it has when the winner
* crosses (vout from the decks' iout_cross_v) and .noise gives a stationary estimate.
* cpar is the extracted parasitic on one channel's fg (make layout-caps).
.param iin=1u vout=0.9 vtrip=0.6 tramp=245n cpar=0.184p
.option num_threads=1
.csparam input_ua={iin*1e6}
.csparam ramp_ns={tramp*1e9}
.csparam dif_v={vpre-vtrip}
.csparam parasitic_pf={cpar*1e12}

* mirror from a Norton input, output held
Iin 0 iin dc {iin} ac 1
Rn iin 0 100meg
Cn iin 0 100f
Xmirror iin iout 0 wta8_mirror
Vout held 0 {vout}

* .noise takes a voltage, so the output current is read through a 1 ohm transresistance
Vsense held iout 0
Hsense sense 0 Vsense 1

* the MIM on fg: C1, C3, C2 and C_lift, 88 units
* Every far plate is at a fixed level while fg is reset (x at vdd, fb high, lift and vss low).
Vfg plate 0 dc 0 ac 1
XCfg plate 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=88 mult=88

.control
set num_threads=1
ac lin 1 1meg 1meg
let mim_pf = imag(i(vfg)) / (2*pi*1meg) * 1e12
let mim_pf = abs(mim_pf)
let fg_pf = mim_pf + parasitic_pf
echo "mim_pf = $&mim_pf"
echo "fg_pf = $&fg_pf"

* one point a summary, so that every device's 1/f and thermal parts are kept for the split
noise v(sense) Iin dec 20 1k 1G 1
setplot noise1
set filetype=ascii
write noise.raw

echo "input_ua = $&input_ua"
echo "ramp_ns = $&ramp_ns"
echo "dif_v = $&dif_v"
.endc
.end
