* near-tie reading test: four windows, the largest race figure first
* Window 0, 2.0%: channel 2 alone wins, channel 3's out_buf peaks at 0.20 V, fb6 is held at 0.15 V.
* Window 1, 0.5%: channels 2 and 3 latch and multi rises after the falling edge, win4 is held at 0.25 V.
* Window 2, 1.0%: channel 3 wins in place of channel 2, fb1 is held at 1.65 V.
* Window 3, 3.0%: channel 3 alone wins, channel 2's out_buf peaks at 0.10 V, fb5 is held at 1.00 V.
* Two nodes are off the rails (win4 and fb5, the farther 0.80 V), one tie and one error, so every
* window from 2.0% up has one winner.

Vcore vdd_core 0 1.8

.subckt core_stub
Vfb0 fb0 0 pwl(0u 1.8)
Vfb1 fb1 0 pwl(0u 1.8 2.9000u 1.8 2.9010u 1.65 3u 1.65 3.0010u 1.8)
Vfb2 fb2 0 pwl(0u 1.8 0.7500u 1.8 0.7510u 0 1.0100u 0 1.0110u 1.8 1.7500u 1.8 1.7510u 0 2.0100u 0 2.0110u 1.8)
Vfb3 fb3 0 pwl(0u 1.8 1.7500u 1.8 1.7510u 0 2.0100u 0 2.0110u 1.8 2.7500u 1.8 2.7510u 0 3.0100u 0 3.0110u 1.8 3.7500u 1.8 3.7510u 0 4.0100u 0 4.0110u 1.8)
Vfb4 fb4 0 pwl(0u 1.8)
Vfb5 fb5 0 pwl(0u 1.8 3.9000u 1.8 3.9010u 1 4u 1 4.0010u 1.8)
Vfb6 fb6 0 pwl(0u 1.8 0.9000u 1.8 0.9010u 0.15 1u 0.15 1.0010u 1.8)
Vfb7 fb7 0 pwl(0u 1.8)
Xch0 qfg_stub_0
Xch1 qfg_stub_1
Xch2 qfg_stub_2
Xch3 qfg_stub_3
Xch4 qfg_stub_4
Xch5 qfg_stub_5
Xch6 qfg_stub_6
Xch7 qfg_stub_7
.ends
Xdut core_stub

Vwin0 win0 0 pwl(0u 0)
Vwin1 win1 0 pwl(0u 0)
Vwin2 win2 0 pwl(0u 0 0.7500u 0 0.7510u 1.8 1.0100u 1.8 1.0110u 0 1.7500u 0 1.7510u 1.8 2.0100u 1.8 2.0110u 0)
Vwin3 win3 0 pwl(0u 0 1.7500u 0 1.7510u 1.8 2.0100u 1.8 2.0110u 0 2.7500u 0 2.7510u 1.8 3.0100u 1.8 3.0110u 0 3.7500u 0 3.7510u 1.8 4.0100u 1.8 4.0110u 0)
Vwin4 win4 0 pwl(0u 0 1.9000u 0 1.9010u 0.25 2u 0.25 2.0010u 0)
Vwin5 win5 0 pwl(0u 0)
Vwin6 win6 0 pwl(0u 0)
Vwin7 win7 0 pwl(0u 0)
Vmulti multi 0 pwl(0u 0 2.0050u 0 2.0060u 1.8 2.5000u 1.8 2.5010u 0)

* each channel's out_buf, one level down as in the core
.subckt qfg_stub_0
Xqfg out_buf_stub_0
.ends
.subckt out_buf_stub_0
Vout_buf out_buf 0 pwl(0u 0)
.ends
.subckt qfg_stub_1
Xqfg out_buf_stub_1
.ends
.subckt out_buf_stub_1
Vout_buf out_buf 0 pwl(0u 0)
.ends
.subckt qfg_stub_2
Xqfg out_buf_stub_2
.ends
.subckt out_buf_stub_2
Vout_buf out_buf 0 pwl(0u 0 0.7500u 0 0.7510u 1.8 1.0100u 1.8 1.0110u 0 1.7500u 0 1.7510u 1.8 2.0100u 1.8 2.0110u 0 3.7390u 0 3.7400u 0.1 3.7405u 0.1 3.7415u 0)
.ends
.subckt qfg_stub_3
Xqfg out_buf_stub_3
.ends
.subckt out_buf_stub_3
Vout_buf out_buf 0 pwl(0u 0 0.7390u 0 0.7400u 0.2 0.7405u 0.2 0.7415u 0 1.7500u 0 1.7510u 1.8 2.0100u 1.8 2.0110u 0 2.7500u 0 2.7510u 1.8 3.0100u 1.8 3.0110u 0 3.7500u 0 3.7510u 1.8 4.0100u 1.8 4.0110u 0)
.ends
.subckt qfg_stub_4
Xqfg out_buf_stub_4
.ends
.subckt out_buf_stub_4
Vout_buf out_buf 0 pwl(0u 0)
.ends
.subckt qfg_stub_5
Xqfg out_buf_stub_5
.ends
.subckt out_buf_stub_5
Vout_buf out_buf 0 pwl(0u 0)
.ends
.subckt qfg_stub_6
Xqfg out_buf_stub_6
.ends
.subckt out_buf_stub_6
Vout_buf out_buf 0 pwl(0u 0)
.ends
.subckt qfg_stub_7
Xqfg out_buf_stub_7
.ends
.subckt out_buf_stub_7
Vout_buf out_buf 0 pwl(0u 0)
.ends

.control
tran 0.5n 4.2u
linearize
let period = 1u
let nwin = 4
let tie_sep = vector(4)
let tie_high = vector(4)
let tie_low = vector(4)
let tie_sep[0] = 2.0
let tie_high[0] = 2
let tie_low[0] = 3
let tie_sep[1] = 0.5
let tie_high[1] = 3
let tie_low[1] = 2
let tie_sep[2] = 1.0
let tie_high[2] = 2
let tie_low[2] = 3
let tie_sep[3] = 3.0
let tie_high[3] = 3
let tie_low[3] = 2
.include ../../benches/common/near_tie.ctl
.endc
.end
