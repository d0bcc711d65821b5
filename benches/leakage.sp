* leakage: all inputs at zero, no output may trip in a 1.2 us integrate window
.param period=2.4u tstop=2.5u
.include $ROOT/cells/wta8_channel.spice
.include $ROOT/cells/wta8_core.spice
.include $ROOT/benches/common/harness.spice
.option num_threads=1

Iin0 0 iin0 0
Iin1 0 iin1 0
Iin2 0 iin2 0
Iin3 0 iin3 0
Iin4 0 iin4 0
Iin5 0 iin5 0
Iin6 0 iin6 0
Iin7 0 iin7 0

.control
set num_threads=1
tran 0.5n 2.5u
linearize
let period = 2.4u
let nwin = 1
let expect = vector(2)*0 - 1
let runner = vector(2)*0 - 1
.include $ROOT/benches/common/judge.ctl

* trips: any win bit or the strobe high at any time in the window
let trips = 0
let i_first = floor(period/2/step)
let i_last = floor(period/step)
foreach net win0 win1 win2 win3 win4 win5 win6 win7 decided
  let level = v($net)
  let trips = trips + (vecmax(level[i_first,i_last]) gt vhalf)
end
let fg_floor = 9
foreach net xdut.xch0.fg xdut.xch1.fg xdut.xch2.fg xdut.xch3.fg xdut.xch4.fg xdut.xch5.fg xdut.xch6.fg xdut.xch7.fg
  let level = v($net)
  if vecmin(level[i_first,i_last]) lt fg_floor
    let fg_floor = vecmin(level[i_first,i_last])
  end
end
let fg_margin_mv = (fg_floor - vtrip) * 1e3
echo "trips = $&trips"
echo "fg_margin_mv = $&fg_margin_mv"
.endc
.end
