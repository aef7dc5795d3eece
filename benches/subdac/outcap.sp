* sub-DAC output capacitance on each side, from the pole of each output against its load resistor
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
vdvss dvss 0 0
iref avdd iref {iref}
vcode code 0 0
vcm cm 0 {vcm}
rp outp cm {rload}
rn outn cm {rload}
ip 0 outp dc 0 ac 1
in 0 outn dc 0 ac 0
xdut code code code outp outn iref avdd avss dvdd dvss subdac

.control
* no load capacitor, so the pole is the block's own capacitance against rload and r_out
ac dec 100 1e6 1e12
let zp = mag(v(outp))
let zp0 = zp[0]
let zp_pole = zp0 / sqrt(2)
meas ac fp when zp = zp_pole fall=1
let outp_cap_ff = 1e15 / (2 * pi * fp * zp0)
echo "out_cap_ff = $&outp_cap_ff"

alter ip acmag = 0
alter in acmag = 1
ac dec 100 1e6 1e12
let zn = mag(v(outn))
let zn0 = zn[0]
let zn_pole = zn0 / sqrt(2)
meas ac fn when zn = zn_pole fall=1
let outn_cap_ff = 1e15 / (2 * pi * fn * zn0)
echo "out_cap_ff = $&outn_cap_ff"

.endc
.end
