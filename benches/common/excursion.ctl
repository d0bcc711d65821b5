* tbias excursion, sourced inside .control after tran and linearize. The deck sets period and nframes;
* frame k runs from the falling clock edge at k periods to the next, and frame 0 holds the reset.
* excursion_mv stays at 9999 unless every frame was read, so a missing net fails the row.
let excursion_step = time[1] - time[0]
let tbias_level = v(xdut.tbias)
let excursion_mv = 9999
let worst = -1
let frames_read = 0
let frame = 1
while frame lt nframes
  let i_first = floor(frame*period/excursion_step)
  let i_last = floor((frame + 1)*period/excursion_step)
  if i_last lt length(tbias_level)
    let frame_level = tbias_level[i_first,i_last]
    let swing = (vecmax(frame_level) - vecmin(frame_level)) * 1e3
    let frames_read = frames_read + 1
    if swing gt worst
      let worst = swing
    end
  end
  let frame = frame + 1
end
if (frames_read eq nframes - 1) & (worst ge 0)
  let excursion_mv = worst
end
let tbias_v = mean(tbias_level)
echo "tbias_v = $&tbias_v"
echo "excursion_mv = $&excursion_mv"
