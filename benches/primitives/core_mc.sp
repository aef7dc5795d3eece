* sub-DAC analog core unit deviations for the mismatch samples, the gates from ideal sources
.include core_drive.inc

* KLU for the 6,400 wire resistors. With the default iteration limits the first operating point of
* a mismatch sample falls back to gmin and source stepping, which takes ten times as long and at some
* cold samples fails; a 1e15 ohm shunt on every node settles it.
* On a sample that converged without them, they moved the unit deviation in the sixth digit.
.options klu itl1=400 itl2=400 rshunt=1e15

* Every code is a cold operating point, which at tt and ff takes about 100 iterations directly.
* Gmin stepping in steps of 30 from the start halved the iterations over three corners and kept
* the 2,520 figures of the 280 runs within 3e-5 % of the direct solutions.
.options noopiter gminfactor=30

.control
dc vcode 0 7 1
let outp_current = -i(vp) * 1e6
let weights = outp_current[1,7] - outp_current[0,6]
.include ../subdac/inl_dnl.ctl
.endc
.end
