* greatest deviation of the seven unit currents in units from their mean, in %

* inputs
let spread_ready = 0
let spread_ready = length(units) eq 7
if spread_ready = 1
  * x - x is 0 only for a finite x, since it is NaN for NaN and for either infinity
  let spread_ready = (vecmin(units) gt 0) & (vecmin((units - units) eq 0) eq 1)
end

* An echoed error alone leaves ngspice's exit status at 0, and so does a reference to a vector
* that does not exist. We quit with status 1 so that a run by hand fails as visibly as one in signoff.
if spread_ready = 1
  let spread_mean = mean(units)
  let spread_figure = 100 * vecmax(abs(units - spread_mean)) / spread_mean
  echo "unit_spread_pct = $&spread_figure"
else
  echo "Error: spread.ctl needs units to hold seven positive finite unit currents"
  quit 1
end
