* sub-DAC analog core unit deviations for the mismatch samples, the gates from ideal sources
.include core_drive.inc

* KLU for the 7,000 wire resistors; with the default 100 iterations the first operating point of
* a mismatch sample falls back to source stepping, which takes ten times as long
.options klu itl1=400

.control
dc vcode 0 7 1
let outp_current = -i(vp) * 1e6
let weights = outp_current[1,7] - outp_current[0,6]
.include ../subdac/inl_dnl.ctl
.endc
.end
