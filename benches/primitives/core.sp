* sub-DAC analog core with its switch gates driven from ideal sources, both outputs held by sources
.include core_drive.inc

* KLU, because the extracted core has about 7,000 wire resistors, and a tight reltol, because the
* output resistance comes from current steps of 30 pA on 10 uA. With the default 100 iterations the
* first operating point falls back to source stepping, which takes ten times as long.
.options klu reltol=1e-5 itl1=400

.control
* unit currents at the code steps
dc vcode 0 7 1
let outp_current = -i(vp) * 1e6
let weights = outp_current[1,7] - outp_current[0,6]
let step = 0
while step < 7
  let this = weights[step]
  echo "unit_current_ua = $&this"
  let step = step + 1
end

let units = weights
.include spread.ctl

* unit 0 alone over the outp compliance range
alter vcode dc = 1
dc vp 0.6 0.9 0.005
let current = -i(vp)
let resistance = 1 / deriv(current)
let rout = vecmin(resistance) / 1e6
echo "rout_mohm = $&rout"
.endc
.end
