* glitch of vdiff after one code edge, its area outside the band between the initial and final levels

* inputs
let glitch_inputs = 0
let glitch_inputs = (length(vdiff) eq length(time)) & (length(edge_time) eq 1) & (length(window_end) eq 1)

* A source breakpoint at the stop time can end a tran a rounding error short of it (20.9999999999999994 ns
* for 21n). A window_end within 1e-9 of the run's length past the last sample is taken as that sample.
let glitch_ready = 0
if glitch_inputs = 1
  let glitch_last = time[length(time) - 1]
  let glitch_ready = (edge_time ge time[0]) & (window_end gt edge_time) & (window_end le glitch_last + 1e-9 * (glitch_last - time[0]))
end

* The area stays at -1 when a step below fails or vdiff holds a NaN, and no figure is printed then
let glitch_area = -1

if glitch_ready = 1
  let glitch_count = length(time)
  let glitch_edge = edge_time
  let glitch_beyond = window_end gt glitch_last
  let glitch_end = glitch_beyond * glitch_last + (1 - glitch_beyond) * window_end

  * level at the edge
  let glitch_left = nint(mean(time le glitch_edge) * glitch_count) - 1
  let glitch_fraction = (glitch_edge - time[glitch_left]) / (time[glitch_left + 1] - time[glitch_left])
  let glitch_initial = vdiff[glitch_left] + glitch_fraction * (vdiff[glitch_left + 1] - vdiff[glitch_left])

  * level at the end of the window
  let glitch_left = nint(mean(time lt glitch_end) * glitch_count) - 1
  let glitch_fraction = (glitch_end - time[glitch_left]) / (time[glitch_left + 1] - time[glitch_left])
  let glitch_final = vdiff[glitch_left] + glitch_fraction * (vdiff[glitch_left + 1] - vdiff[glitch_left])

  * band
  let glitch_low = (glitch_initial + glitch_final - abs(glitch_initial - glitch_final)) / 2
  let glitch_high = (glitch_initial + glitch_final + abs(glitch_initial - glitch_final)) / 2

  * segments between samples, clipped to the window
  let glitch_t0 = time[0, glitch_count - 2]
  let glitch_t1 = time[1, glitch_count - 1]
  let glitch_v0 = vdiff[0, glitch_count - 2]
  let glitch_v1 = vdiff[1, glitch_count - 1]
  let glitch_start = (glitch_t0 + glitch_edge + abs(glitch_t0 - glitch_edge)) / 2
  let glitch_stop = (glitch_t1 + glitch_end - abs(glitch_t1 - glitch_end)) / 2
  let glitch_width = glitch_stop - glitch_start
  let glitch_width = (glitch_width + abs(glitch_width)) / 2

  * A repeated time point gets a span of 1 s to avoid a division by zero. Its clipped width is
  * zero and it adds nothing.
  let glitch_span = glitch_t1 - glitch_t0
  let glitch_span = glitch_span + (glitch_span eq 0)
  let glitch_slope = (glitch_v1 - glitch_v0) / glitch_span
  let glitch_a = glitch_v0 + glitch_slope * (glitch_start - glitch_t0)
  let glitch_b = glitch_v0 + glitch_slope * (glitch_stop - glitch_t0)

  * Mean height outside one band edge over each segment, for distances x and y past it at the
  * segment's ends. This is (x+^2 - y+^2) / (2 (x - y)), taken as (x + y) / 2 when both ends are
  * outside so that a flat segment neither divides by zero nor loses digits.
  let glitch_x = glitch_a - glitch_high
  let glitch_y = glitch_b - glitch_high
  let glitch_outside = (glitch_x ge 0) & (glitch_y ge 0)
  let glitch_crossing = (glitch_x * glitch_y) lt 0
  let glitch_squares = (glitch_x + abs(glitch_x)) ^ 2 / 4 + (glitch_y + abs(glitch_y)) ^ 2 / 4
  let glitch_above = glitch_outside * (glitch_x + glitch_y) / 2 + glitch_crossing * glitch_squares / (2 * abs(glitch_x - glitch_y) + (1 - glitch_crossing))

  let glitch_x = glitch_low - glitch_a
  let glitch_y = glitch_low - glitch_b
  let glitch_outside = (glitch_x ge 0) & (glitch_y ge 0)
  let glitch_crossing = (glitch_x * glitch_y) lt 0
  let glitch_squares = (glitch_x + abs(glitch_x)) ^ 2 / 4 + (glitch_y + abs(glitch_y)) ^ 2 / 4
  let glitch_below = glitch_outside * (glitch_x + glitch_y) / 2 + glitch_crossing * glitch_squares / (2 * abs(glitch_x - glitch_y) + (1 - glitch_crossing))

  * area in V s
  let glitch_area = mean(glitch_width * (glitch_above + glitch_below)) * length(glitch_width)
end

if glitch_ready = 0
  echo "Error: glitch.ctl needs vdiff on the time scale and scalar edge_time before window_end, both within the run"
else
  if glitch_area ge 0
    let glitch_figure = glitch_area * 1e12
    echo "glitch_pvs = $&glitch_figure"
  else
    echo "Error: glitch.ctl finds no area, vdiff may hold values that are not numbers"
  end
end
