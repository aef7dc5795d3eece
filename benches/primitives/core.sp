* sub-DAC analog core with its switch gates driven from ideal sources, both outputs held by sources
.include core_drive.inc

* KLU, because the extracted core has about 6,400 wire resistors. With the default iteration limits
* a first operating point falls back to gmin and source stepping, which takes ten times as long and
* at some cold samples fails; a 1e15 ohm shunt on every node settles it.
* On a sample that converged without them, they moved the unit deviation in the sixth digit.
.options klu itl1=400 itl2=400 rshunt=1e15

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

* unit 0 alone over the outp compliance range, from the small-signal conductance at each bias,
* because 5 mV steps change the current by only 30 pA, under the solver's current tolerance
alter vcode dc = 1
set rout_least = 1e30
foreach bias 0.6 0.625 0.65 0.675 0.7 0.725 0.75 0.775 0.8 0.825 0.85 0.875 0.9
  alter vp dc = $bias
  ac lin 1 1 1
  let resistance = -1 / real(i(vp))
  if resistance lt $rout_least
    set rout_least = "$&resistance"
  end
end
if $rout_least gt 1e29
  echo "Error: core.sp found no output resistance between 0.6 V and 0.9 V"
  quit 1
end
let rout = $rout_least / 1e6
echo "rout_mohm = $&rout"
.endc
.end
