* wta8 channel: mirror, steering switches, QFG cell and output buffer
.subckt wta8_channel iin win fb steer steer_b lift rst rst_b vpre vdd vss
Xmirror iin iout vss wta8_mirror
Xsteer iout x vdd steer steer_b vss wta8_steer
Xqfg x fg fb lift rst rst_b vpre vdd vss wta8_qfg
Xbuffer fb win vdd vss wta8_buffer

* estimated wire loads until drawn
* fb runs the height of the cell (about 60 um of metal 1 and 2); iout and win are short local hops.
Cw_iin iin vss 5f
Cw_iout iout vss 2f
* x: C1 top-plate straps over the array and the 60 um run from the steering switch, about 40 fF
Cw_x x vss 40f
* fg: met3 bottom plate of C1, C2 and C_lift, about 500 um2 at 0.035 fF/um2 to substrate
Cw_fg fg vss 17f
Cw_fb fb vss 6f
Cw_win win vss 3f
.ends
