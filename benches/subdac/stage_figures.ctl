* stage figures from the four-cycle transient, then the loop gain in the amplify phase
* The deck sets ideal_step to 0 when cycles 3 and 4 give the input step, or to the ideal DAC step in V.
tran 20p 122n

let half = v(dvdd)[0] / 2
let vdiff = v(res_p) - v(res_n)

* phase and code edges
meas tran first_edge when v(phi1)=$&half fall=1
meas tran code_rise when v(code)=$&half rise=1
meas tran code_fall when v(code)=$&half fall=1
meas tran amplify_end1 when v(phi2)=$&half fall=1
meas tran amplify_end2 when v(phi2)=$&half fall=2
meas tran amplify_end3 when v(phi2)=$&half fall=3
meas tran amplify_end4 when v(phi2)=$&half fall=4

* residue just before each amplify phase opens its switches
let end1 = amplify_end1 - 100p
let end2 = amplify_end2 - 100p
let end3 = amplify_end3 - 100p
let end4 = amplify_end4 - 100p
meas tran residue1 find vdiff at=$&end1
meas tran residue2 find vdiff at=$&end2
meas tran residue3 find vdiff at=$&end3
meas tran residue4 find vdiff at=$&end4
let residue1_mv = residue1 * 1e3
let residue2_mv = residue2 * 1e3
let residue3_mv = residue3 * 1e3
let residue4_mv = residue4 * 1e3
echo "residue1_mv = $&residue1_mv"
echo "residue2_mv = $&residue2_mv"
echo "residue3_mv = $&residue3_mv"
echo "residue4_mv = $&residue4_mv"

* settling into cycles 2 and 3, full scale being the 0 to 7 step
let full_scale = abs(residue2 - residue1)
let settle_figure = -1
let edge_time = code_rise
let window_end = end2
.include settle.ctl
if settle_figure >= 0
  echo "stage_settle_ns = $&settle_figure"
end
let settle_figure = -1
let edge_time = code_fall
let window_end = end3
.include settle.ctl
if settle_figure >= 0
  echo "stage_settle_ns = $&settle_figure"
end

* sub-DAC pins after the first clock edge
meas tran dac_p_least min v(dac_p) from=$&first_edge
meas tran dac_n_least min v(dac_n) from=$&first_edge
meas tran dac_p_greatest max v(dac_p) from=$&first_edge
meas tran dac_n_greatest max v(dac_n) from=$&first_edge
let dac_min = dac_p_least
if dac_n_least < dac_min
  let dac_min = dac_n_least
end
let dac_max = dac_p_greatest
if dac_n_greatest > dac_max
  let dac_max = dac_n_greatest
end
echo "dac_min_v = $&dac_min"
echo "dac_max_v = $&dac_max"

* gain of the DAC path against the input path through the same network
let dac_step = residue2 - residue1
let reference_step = ideal_step
if reference_step eq 0
  let reference_step = residue4 - residue3
end
if abs(reference_step) > 1e-6
  let gain_signed = 100 * (dac_step / reference_step - 1)
  let gain_error = abs(gain_signed)
  echo "dac_gain_error_pct = $&gain_error"
  echo "dac_gain_signed_pct = $&gain_signed"
else
  echo "Error: figures.ctl finds no reference step for the DAC gain"
end

* summing nodes over the amplify phases
let outside = 10 * (v(phi2) le half)
let sum_p_least = vecmin(v(sum_p) + outside)
let sum_n_least = vecmin(v(sum_n) + outside)
let sum_least = sum_p_least
if sum_n_least < sum_least
  let sum_least = sum_n_least
end
let sum_cm = (v(sum_p) + v(sum_n)) / 2
let sum_cm_least = vecmin(sum_cm + outside)
let sum_cm_greatest = vecmax(sum_cm - outside)
echo "summing_min_v = $&sum_least"
echo "summing_cm_min_v = $&sum_cm_least"
echo "summing_cm_max_v = $&sum_cm_greatest"

* summing nodes settled at the end of cycle 1, code 0
meas tran sum_p_end find v(sum_p) at=$&end1
meas tran sum_n_end find v(sum_n) at=$&end1
let sum_end_least = sum_p_end
if sum_n_end < sum_end_least
  let sum_end_least = sum_n_end
end
let sum_cm_end = (sum_p_end + sum_n_end) / 2
echo "summing_end_min_v = $&sum_end_least"
echo "summing_cm_end_v = $&sum_cm_end"

* peak input-pair current a side, against the tail's 150 uA a side
let input_current_peak = vecmax(abs(v(xamp.current))) * 1e3
echo "input_current_peak_ua = $&input_current_peak"

* loop gain with the code and clock at their dc values
ac dec 50 1meg 20g
let loop = -(v(sum_p) - v(sum_n)) / (v(sense_p) - v(sense_n))
let loop_gain = mag(loop)
let loop_phase = 180 / pi * cph(loop)
if loop_gain[0] > 1
  meas ac crossover when loop_gain=1 fall=1
  meas ac crossover_phase find loop_phase at=$&crossover
  let phase_margin = 180 + crossover_phase
  let crossover_mhz = crossover / 1e6
  echo "phase_margin_deg = $&phase_margin"
  echo "crossover_mhz = $&crossover_mhz"
else
  echo "Error: figures.ctl finds a loop gain under 1 at the start of the sweep"
end
