C1 xch0_fg vss 10f
C2 xch0_fg xch0_x 2.5e-15
C3 xch1_fg xch1_x 0.012p
