* wta8 core: eight channels, the trickle bias, the inhibition NAND and the decision strobe
.subckt wta8_core iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 win0 win1 win2 win3 win4 win5 win6 win7
+ decided pre vpre vdd vss
Xch0 iin0 win0 fb0 steer steer_b lift rst rst_b tbias vpre vdd vss wta8_channel
Xch1 iin1 win1 fb1 steer steer_b lift rst rst_b tbias vpre vdd vss wta8_channel
Xch2 iin2 win2 fb2 steer steer_b lift rst rst_b tbias vpre vdd vss wta8_channel
Xch3 iin3 win3 fb3 steer steer_b lift rst rst_b tbias vpre vdd vss wta8_channel
Xch4 iin4 win4 fb4 steer steer_b lift rst rst_b tbias vpre vdd vss wta8_channel
Xch5 iin5 win5 fb5 steer steer_b lift rst rst_b tbias vpre vdd vss wta8_channel
Xch6 iin6 win6 fb6 steer steer_b lift rst rst_b tbias vpre vdd vss wta8_channel
Xch7 iin7 win7 fb7 steer steer_b lift rst rst_b tbias vpre vdd vss wta8_channel
Xbias tbias vdd vss wta8_bias
Xnand pre fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 rst rst_b steer steer_b lift vdd vss wta8_nand
Xstrobe win0 win1 win2 win3 win4 win5 win6 win7 decided vdd vss wta8_strobe
.ends
