* sub-DAC output resistance at code 1 over the outp compliance range
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
vdvss dvss 0 0
iref avdd iref {iref}
vp outp 0 {vcm}
vn outn 0 {vcm}
xdut dvss dvss dvdd outp outn iref avdd avss dvdd dvss subdac

.control
dc vp 0.6 0.9 0.005
let current = -i(vp)
let resistance = 1 / deriv(current)
let rout = vecmin(resistance) / 1e6
echo "rout_mohm = $&rout"
.endc
.end
