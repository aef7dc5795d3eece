* unit deviations, INL and DNL of the seven unit weights in weights
let inl_dnl_ready = 0
let inl_dnl_ready = (length(weights) eq 7) & (vecmin(weights) gt 0)
if inl_dnl_ready = 1
  * x - x is 0 only for a finite x
  let inl_dnl_ready = vecmin((weights - weights) eq 0) eq 1
end

if inl_dnl_ready = 1
  let inl_dnl_lsb = mean(weights)
  let inl_dnl_differential = (weights - inl_dnl_lsb) / inl_dnl_lsb
  let inl_dnl_deviation = 100 * inl_dnl_differential

  * avg() is the running mean, so the code times avg() is the sum of the first code units
  let inl_dnl_code = vector(7) + 1
  let inl_dnl_integral = inl_dnl_code * (avg(weights) - inl_dnl_lsb) / inl_dnl_lsb
  let inl_dnl_inl = vecmax(abs(inl_dnl_integral))
  let inl_dnl_dnl = vecmax(abs(inl_dnl_differential))

  let inl_dnl_figure = inl_dnl_deviation[0]
  echo "unit_dev_pct = $&inl_dnl_figure"
  let inl_dnl_figure = inl_dnl_deviation[1]
  echo "unit2_dev_pct = $&inl_dnl_figure"
  let inl_dnl_figure = inl_dnl_deviation[2]
  echo "unit3_dev_pct = $&inl_dnl_figure"
  let inl_dnl_figure = inl_dnl_deviation[3]
  echo "unit4_dev_pct = $&inl_dnl_figure"
  let inl_dnl_figure = inl_dnl_deviation[4]
  echo "unit5_dev_pct = $&inl_dnl_figure"
  let inl_dnl_figure = inl_dnl_deviation[5]
  echo "unit6_dev_pct = $&inl_dnl_figure"
  let inl_dnl_figure = inl_dnl_deviation[6]
  echo "unit7_dev_pct = $&inl_dnl_figure"
  echo "inl_lsb = $&inl_dnl_inl"
  echo "dnl_lsb = $&inl_dnl_dnl"
else
  echo "Error: inl_dnl.ctl needs weights to hold seven positive finite unit weights"
end
