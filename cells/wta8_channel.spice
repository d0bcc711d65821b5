* wta8 channel: mirror, steering switches, QFG cell and output buffer
.subckt wta8_channel iin win fb steer steer_b lift rst rst_b vpre vdd vss
Xmirror iin iout vss wta8_mirror
Xsteer iout x vdd steer steer_b vss wta8_steer
Xqfg x fb lift rst rst_b vpre vdd vss wta8_qfg
Xbuffer fb win vdd vss wta8_buffer

* estimated wire loads until drawn
* x and fb run the height of the cell (about 60 um of metal 1 and 2); iout and win are short local hops.
Cw_iin iin vss 5f
Cw_iout iout vss 2f
Cw_x x vss 6f
Cw_fb fb vss 6f
Cw_win win vss 3f
.ends
