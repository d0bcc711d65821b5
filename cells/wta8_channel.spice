* wta8 channel: line buffer, mirror, steering switches, QFG cell and output buffer
.subckt wta8_channel iin win fb steer steer_b lift rst rst_b tbias vpre vdd vss
Xline iin g tbias vdd vss wta8_line
Xmirror g iout vss wta8_mirror
Xsteer iout x vdd steer steer_b vss wta8_steer
Xqfg x fg fb lift rst rst_b vpre vdd vss wta8_qfg
Xbuffer fb win vdd vss wta8_buffer
.ends
