* sub-DAC unit weights, INL and DNL of one mismatch sample, both outputs at the common-mode level
.include static.sp
vp outp 0 {vcm}
vn outn 0 {vcm}
xdut b2 b1 b0 outp outn iref avdd avss dvdd dvss subdac

* A tighter relative tolerance: on the extracted block the default 1e-3 of the 70 uA output
* current let a unit weight of one sample come out 1.7 % off.
.options reltol=1e-4

* Every operating point starts cold (ngspice's HSPICE mode solves each dc point afresh too), and on
* the extracted block six of the eight codes fail Newton's first 100 iterations from there. So they
* go straight to gmin stepping, in steps of 30 rather than 10, which took 584 iterations for the
* eight codes instead of 1,514 and gave the same currents to ten digits.
.options noopiter gminfactor=30

.control
* one operating point a code
set currents = ( )
let code = 0
while code < 8
  alter vcode dc = $&code
  op
  set currents = ( $currents "$&i(vp)" )
  let code = code + 1
end
let outp_current = vector(8)
let code = 0
foreach current $currents
  let outp_current[code] = -1e6 * $current
  let code = code + 1
end
let weights = outp_current[1,7] - outp_current[0,6]
.include inl_dnl.ctl
.endc
.end
