* near_tie: channels 2 and 3 at 1.00 uA against 0.995 down to 0.96 uA, one separation a window
* The larger input alternates between the two channels and every input changes at the falling clock edge
* before its window. The separations run 0.5, 1.0, 1.5, 2.0, 2.5, 3.0 and 4.0%.
.param period=1u tstop=7.2u
.include $ROOT/cells/wta8_channel.spice
.include $ROOT/cells/wta8_core.spice
.include $ROOT/benches/common/harness.spice
.option num_threads=1

Iin0 0 iin0 0.6u
Iin1 0 iin1 0.6u
Iin2 0 iin2 pwl(0 1.00u 1u 1.00u 1.001u 0.99u 2u 0.99u 2.001u 1.00u 3u 1.00u 3.001u 0.98u
+ 4u 0.98u 4.001u 1.00u 5u 1.00u 5.001u 0.97u 6u 0.97u 6.001u 1.00u)
Iin3 0 iin3 pwl(0 0.995u 1u 0.995u 1.001u 1.00u 2u 1.00u 2.001u 0.985u 3u 0.985u 3.001u 1.00u
+ 4u 1.00u 4.001u 0.975u 5u 0.975u 5.001u 1.00u 6u 1.00u 6.001u 0.96u)
Iin4 0 iin4 0.6u
Iin5 0 iin5 0.6u
Iin6 0 iin6 0.6u
Iin7 0 iin7 0.6u

* every channel's fb, read at each falling edge
.save v(xdut.fb0) v(xdut.fb1) v(xdut.fb2) v(xdut.fb3) v(xdut.fb4) v(xdut.fb5) v(xdut.fb6) v(xdut.fb7)

.control
set num_threads=1
tran 0.5n 7.2u
linearize
let period = 1u
let nwin = 7
let tie_sep = vector(7)
let tie_high = vector(7)
let tie_low = vector(7)
let tie_sep[0] = 0.5
let tie_sep[1] = 1.0
let tie_sep[2] = 1.5
let tie_sep[3] = 2.0
let tie_sep[4] = 2.5
let tie_sep[5] = 3.0
let tie_sep[6] = 4.0
let w = 0
while w lt nwin
  let tie_high[w] = 2 + (w % 2)
  let tie_low[w] = 3 - (w % 2)
  let w = w + 1
end
.include $ROOT/benches/common/near_tie.ctl
.endc
.end
