* sub-DAC unit weights, INL and DNL of one mismatch sample, both outputs at the common-mode level
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
vdvss dvss 0 0
iref avdd iref {iref}

* the code as a voltage, swept over 0 to 7, sets the three bits at the decoder's supply
vcode code 0 0
bb2 b2 0 v = v(dvdd) * u(v(code) - 3.5)
bb1 b1 0 v = v(dvdd) * (u(v(code) - 1.5) - u(v(code) - 3.5) + u(v(code) - 5.5))
bb0 b0 0 v = v(dvdd) * (u(v(code) - 0.5) - u(v(code) - 1.5) + u(v(code) - 2.5) - u(v(code) - 3.5)
+ + u(v(code) - 4.5) - u(v(code) - 5.5) + u(v(code) - 6.5))
vp outp 0 {vcm}
vn outn 0 {vcm}
xdut b2 b1 b0 outp outn iref avdd avss dvdd dvss subdac


.control
dc vcode 0 7 1
let outp_current = -i(vp) * 1e6
let weights = outp_current[1,7] - outp_current[0,6]
.include inl_dnl.ctl
.endc
.end
