* settling of vdiff after one code edge to 0.2 % of full scale

* inputs
let settle_inputs = 0
let settle_inputs = (length(vdiff) eq length(time)) & (length(edge_time) eq 1) & (length(window_end) eq 1) & (length(full_scale) eq 1)

let settle_ready = 0
if settle_inputs = 1
  let settle_ready = (full_scale gt 0) & (edge_time ge time[0]) & (window_end gt edge_time) & (window_end le time[length(time) - 1])
end

if settle_ready = 1
  let settle_count = length(time)
  let settle_edge = edge_time
  let settle_end = window_end
  let settle_band = 0.002 * full_scale

  * final value between the samples around window_end
  let settle_left = nint(mean(time lt settle_end) * settle_count) - 1
  let settle_right = settle_left + 1
  let settle_fraction = (settle_end - time[settle_left]) / (time[settle_right] - time[settle_left])
  let settle_final = vdiff[settle_left] + settle_fraction * (vdiff[settle_right] - vdiff[settle_left])
  let settle_deviation = vdiff - settle_final

  * last sample outside the band before window_end
  let settle_outside = (abs(settle_deviation) gt settle_band) & (time lt settle_end)
  let settle_position = vector(settle_count) + 1
  let settle_last = vecmax(settle_outside * settle_position) - 1

  * exit through the edge of the band on the side of the last sample outside
  let settle_elapsed = 0
  if settle_last >= 0
    let settle_before = settle_deviation[settle_last]
    let settle_after = settle_deviation[settle_last + 1]
    let settle_limit = settle_band * settle_before / abs(settle_before)
    let settle_step = time[settle_last + 1] - time[settle_last]
    let settle_exit = time[settle_last] + settle_step * (settle_before - settle_limit) / (settle_before - settle_after)
    let settle_elapsed = settle_exit - settle_edge

    * an exit before the edge is no settling
    let settle_elapsed = (settle_elapsed + abs(settle_elapsed)) / 2
  end

  * Never settled: the last exit falls in the last tenth of the window, where the final value
  * read at window_end is itself in doubt, so the run fails rather than report the window length
  if settle_elapsed > 0.9 * (settle_end - settle_edge)
    echo "Error: settle.ctl finds vdiff still outside the band in the last tenth of the window"
  else
    let settle_figure = settle_elapsed * 1e9
    echo "settle_ns = $&settle_figure"
  end
else
  echo "Error: settle.ctl needs vdiff on the time scale, full_scale above 0 and edge_time before window_end within the run"
end
