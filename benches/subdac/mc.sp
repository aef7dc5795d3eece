* sub-DAC unit weights, INL and DNL of one mismatch sample, both outputs at the common-mode level
.include static.sp
vp outp 0 {vcm}
vn outn 0 {vcm}
xdut b2 b1 b0 outp outn iref avdd avss dvdd dvss subdac

* A tighter relative tolerance: on the extracted block the default 1e-3 of the 70 uA output
* current let a unit weight of one sample come out 1.7 % off.
.options reltol=1e-4

* In ngspice's HSPICE mode every point of a dc sweep is solved from a cold start, as an operating
* point is, and on the extracted block six of the eight codes fail Newton's first 100 iterations
* from there. So they go straight to gmin stepping, in steps of 30 rather than 10, which took 594
* iterations for the eight codes of one sample at ff, -40 C instead of 1,514. On the schematics of
* the resize's native-switch candidates this path ended on wrong operating points at some codes
* (0.12 uA moved between two units), where the direct attempt did not; the candidates were run with
* the direct attempt first, which took the extracted block's sign-off past the CI budget.
.options noopiter gminfactor=30

.control
* A sweep rather than an operating point a code, because "$&" passes a current on as text of six
* digits, 0.1 nA at code 7 or 0.001 % of a unit
dc vcode 0 7 1
let outp_current = -i(vp) * 1e6
let weights = outp_current[1,7] - outp_current[0,6]
.include inl_dnl.ctl
.endc
.end
