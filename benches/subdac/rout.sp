* sub-DAC output resistance at code 1 over the outp compliance range
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
vdvss dvss 0 0
iref avdd iref {iref}
vp outp 0 dc {vcm} ac 1
vn outn 0 {vcm}
xdut dvss dvss dvdd outp outn iref avdd avss dvdd dvss subdac

* Up to five of the 13 operating points fall back to gmin stepping on the extracted block, and
* steps of 30 rather than 10 took 10 % to 20 % fewer iterations over the run
.options gminfactor=30

.control
* From the small-signal conductance at each bias: over 5 mV the current moves by tens of pA, under
* the solver's tolerance, and the slope of a DC sweep read negative on the extracted block at the
* cold corners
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
  echo "Error: rout.sp found no output resistance between 0.6 V and 0.9 V"
  quit 1
end
let rout = $rout_least / 1e6
echo "rout_mohm = $&rout"
.endc
.end
