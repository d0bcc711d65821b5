* tbias excursion, sourced inside .control after tran and linearize. The deck sets period and nframes;
* frame k runs from the falling clock edge at k periods to the next, and frame 0 holds the reset.
let excursion_step = time[1] - time[0]
let tbias_level = v(xdut.tbias)
let excursion_mv = -1
let frame = 1
while frame lt nframes
  let i_first = floor(frame*period/excursion_step)
  let i_last = floor((frame + 1)*period/excursion_step)
  let frame_level = tbias_level[i_first,i_last]
  let swing = (vecmax(frame_level) - vecmin(frame_level)) * 1e3
  if swing gt excursion_mv
    let excursion_mv = swing
  end
  let frame = frame + 1
end
let tbias_v = mean(tbias_level)
echo "tbias_v = $&tbias_v"
echo "excursion_mv = $&excursion_mv"
