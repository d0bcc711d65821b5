* wta8 logic blocks: inhibition NAND, win buffers and strobe
.option num_threads=1

* supplies
* The blocks sit on their own source, so its current is theirs alone.
Vdut vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vss vss 0 0

* precharge through the controller's kit inverters
Vpre pre_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 100n 0 100.1n {vdd})
Xpre1 pre_src vss vss vbench vbench pre_mid sky130_fd_sc_hd__inv_2
Xpre2 pre_mid vss vss vbench vbench pre sky130_fd_sc_hd__inv_2

* fb drivers, minimum inverters like the end of the chain
Vfire fire 0 pwl(0 0 30n 0 30.1n {vdd} 110n {vdd} 110.1n 0)
XD0N fb0 fire vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD0P fb0 fire vbench vbench sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1N fb1 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P fb1 vss vbench vbench sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2N fb2 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P fb2 vss vbench vbench sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3N fb3 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3P fb3 vss vbench vbench sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4N fb4 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4P fb4 vss vbench vbench sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5N fb5 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5P fb5 vss vbench vbench sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6N fb6 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6P fb6 vss vbench vbench sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7N fb7 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7P fb7 vss vbench vbench sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fb wire, 10 fF each
XCF0 fb0 vss sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
XCF1 fb1 vss sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
XCF2 fb2 vss sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
XCF3 fb3 vss sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
XCF4 fb4 vss sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
XCF5 fb5 vss sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
XCF6 fb6 vss sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
XCF7 fb7 vss sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09

* blocks under test
Xnand pre fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 rst rst_b steer steer_b lift vdd vss wta8_nand
Xbuf0 fb0 win0 vdd vss wta8_buffer
Xbuf1 fb1 win1 vdd vss wta8_buffer
Xbuf2 fb2 win2 vdd vss wta8_buffer
Xbuf3 fb3 win3 vdd vss wta8_buffer
Xbuf4 fb4 win4 vdd vss wta8_buffer
Xbuf5 fb5 win5 vdd vss wta8_buffer
Xbuf6 fb6 win6 vdd vss wta8_buffer
Xbuf7 fb7 win7 vdd vss wta8_buffer
Xstrobe win0 win1 win2 win3 win4 win5 win6 win7 decided vdd vss wta8_strobe

* channel loads
* lift: eight 20 fF lift capacitors plus 20 fF of wire
XClift lift vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=9 mult=9
* rst 44 fF, rst_b 68 fF, steer and steer_b 36 fF each, gates and wire
XCrst rst vss sky130_fd_pr__cap_mim_m3_1 W=4.54 L=4.54
XCrstb rst_b vss sky130_fd_pr__cap_mim_m3_1 W=5.68 L=5.68
XCsteer steer vss sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XCsteerb steer_b vss sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09

* output pins, 20 fF each, and decided at 10 fF
XCW0 win0 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XCW1 win1 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XCW2 win2 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XCW3 win3 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XCW4 win4 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XCW5 win5 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XCW6 win6 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XCW7 win7 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XCdec decided vss sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09

* fb input load, from the charge of one falling fb edge into spare copies
Vfbnand fb_nand 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
Vfbbuf fb_buf 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
Xnandp vss fb_nand vbench vbench vbench vbench vbench vbench vbench rstp rst_bp steerp steer_bp liftp vbench vss wta8_nand
Xbufp fb_buf winp vbench vss wta8_buffer

.control
set num_threads=1
save pre rst rst_b steer steer_b lift fb0 win0 decided vdut#branch vfbnand#branch vfbbuf#branch
tran 5p 180n

let half = v(pre)[0]/2
let low = 0.1*v(pre)[0]
let high = 0.9*v(pre)[0]

* end of precharge
meas tran t_pre when v(pre)=$&half fall=1
meas tran t_rst when v(rst)=$&half fall=1
meas tran t_rstb when v(rst_b)=$&half rise=1
meas tran t_steer_off when v(steer)=$&half fall=1
meas tran t_steerb_on when v(steer_b)=$&half rise=1
let t_reset_open = max(t_rst, t_rstb)
let t_pre_margin_ns = (t_steer_off - t_reset_open)*1e9
let t_pre_steer_ns = (t_steerb_on - t_pre)*1e9
echo "t_pre_margin_ns = $&t_pre_margin_ns"
echo "t_pre_steer_ns = $&t_pre_steer_ns"

* first fired channel
meas tran t_fb when v(fb0)=$&half fall=1
meas tran t_fb10 when v(fb0)=$&high fall=1
meas tran t_fb90 when v(fb0)=$&low fall=1
meas tran t_steer_on when v(steer)=$&half rise=1 td=20n
meas tran t_steerb_off when v(steer_b)=$&half fall=1 td=20n
meas tran t_lift when v(lift)=$&half rise=1
meas tran t_lift10 when v(lift)=$&low rise=1
meas tran t_lift90 when v(lift)=$&high rise=1
meas tran t_win when v(win0)=$&half rise=1
meas tran t_decided when v(decided)=$&half rise=1
let t_fb_edge_ns = (t_fb90 - t_fb10)*1e9
let t_fb_steer_ns = (t_steerb_off - t_fb)*1e9
let t_fb_steer_rise_ns = (t_steer_on - t_fb)*1e9
let t_fb_lift_ns = (t_lift - t_fb)*1e9
let t_lift_edge_ns = (t_lift90 - t_lift10)*1e9
let t_win_ns = (t_win - t_fb)*1e9
let t_decided_ns = (t_decided - t_win)*1e9
echo "t_fb_edge_ns = $&t_fb_edge_ns"
echo "t_fb_steer_ns = $&t_fb_steer_ns"
echo "t_fb_steer_rise_ns = $&t_fb_steer_rise_ns"
echo "t_fb_lift_ns = $&t_fb_lift_ns"
echo "t_lift_edge_ns = $&t_lift_edge_ns"
echo "t_win_ns = $&t_win_ns"
echo "t_decided_ns = $&t_decided_ns"

* next precharge and fb release
meas tran t_fb_up when v(fb0)=$&half rise=1
meas tran t_lift_down when v(lift)=$&half fall=1
meas tran t_win_down when v(win0)=$&half fall=1
meas tran t_decided_down when v(decided)=$&half fall=1
meas tran steer_min min v(steer) from=36n to=180n
let t_fb_lift_fall_ns = (t_lift_down - t_fb_up)*1e9
let t_win_fall_ns = (t_win_down - t_fb_up)*1e9
let t_decided_fall_ns = (t_decided_down - t_win_down)*1e9
let steer_min_v = steer_min
echo "t_fb_lift_fall_ns = $&t_fb_lift_fall_ns"
echo "t_win_fall_ns = $&t_win_fall_ns"
echo "t_decided_fall_ns = $&t_decided_fall_ns"
echo "steer_min_v = $&steer_min_v"

* idle supply current in each state
meas tran i_integrate avg vdut#branch from=22n to=29n
meas tran i_decided avg vdut#branch from=90n to=99n
meas tran i_precharge avg vdut#branch from=165n to=180n
let i_idle_integrate_na = -i_integrate*1e9
let i_idle_decided_na = -i_decided*1e9
let i_idle_precharge_na = -i_precharge*1e9
echo "i_idle_integrate_na = $&i_idle_integrate_na"
echo "i_idle_decided_na = $&i_idle_decided_na"
echo "i_idle_precharge_na = $&i_idle_precharge_na"

meas tran q_nand integ vfbnand#branch from=29.9n to=32n
meas tran q_buf integ vfbbuf#branch from=29.9n to=32n
let c_fb_nand_ff = q_nand/v(pre)[0]*1e15
let c_fb_buf_ff = q_buf/v(pre)[0]*1e15
echo "c_fb_nand_ff = $&c_fb_nand_ff"
echo "c_fb_buf_ff = $&c_fb_buf_ff"
.endc

.end
