* sub-DAC unit weights, INL and DNL of one mismatch sample, both outputs at the common-mode level
.include static.sp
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
