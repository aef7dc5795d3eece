* sub-DAC code step 0 to 7 and back into the load resistors and capacitors
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
vdvss dvss 0 0
iref avdd iref {iref}
vcode code 0 pulse(0 {vdd} 1n 50p 50p 9.95n 40n)
vcm cm 0 {vcm}
rp outp cm {rload}
rn outn cm {rload}
cp outp 0 {cload}
cn outn 0 {cload}
xdut code code code outp outn iref avdd avss dvdd dvss subdac

.control
tran 10p 21.5n
let vdiff = v(outp) - v(outn)
let half = v(dvdd)[0] / 2
meas tran level_high find vdiff at=11n
meas tran level_low find vdiff at=21n
let full_scale = abs(level_high - level_low)

* gates of pair 0 where they cross, on each edge
meas tran crossing_rise_v find v(xdut.q0) when v(xdut.q0)=v(xdut.qb0) cross=1
meas tran crossing_fall_v find v(xdut.q0) when v(xdut.q0)=v(xdut.qb0) cross=2
echo "crossing_v = $&crossing_rise_v"
echo "crossing_v = $&crossing_fall_v"

meas tran edge_rise when v(code)=$&half rise=1
let edge_time = edge_rise
let window_end = 11e-9
.include settle.ctl

meas tran edge_fall when v(code)=$&half fall=1
let edge_time = edge_fall
let window_end = 21e-9
.include settle.ctl
.endc
.end
