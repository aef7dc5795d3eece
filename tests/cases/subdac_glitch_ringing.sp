* ringing steps 3 to 4 and back through a series RLC on each output
* L = 500 nH, C = 50 fF and R = 2 kOhm give wn = 6.3246e9 rad/s, sigma = R / 2L = 2e9 1/s and
* wd = 6e9 rad/s. The response to a step of S = 20 mV crosses its final level at t0 + k pi / wd with
* t0 = (pi - atan(wd / sigma)) / wd = 315.42 ps, and the lobe between two crossings has the area
* S (exp(-sigma t_k) + exp(-sigma t_k+1)) / wn. The first swing back reaches 87.7 % of the step, inside
* the band, so the glitch is the sum of the lobes past the final level:
* S exp(-sigma t0) / (wn (1 - exp(-pi sigma / wd))) = 20 mV x 0.53215 / (6.3246e9 x 0.64908) = 2.5926 pV s
* on each step.
vdrivep drivep 0 pulse(5m -5m 1n 1p 1p 7.999n 20n)
vdriven driven 0 pulse(-5m 5m 1n 1p 1p 7.999n 20n)
rp drivep middlep 2k
rn driven middlen 2k
lp middlep outp 500n
ln middlen outn 500n
cp outp 0 50f
cn outn 0 50f

.control
tran 1p 17n 0 1p
let vdiff = v(outp) - v(outn)
wrdata subdac_glitch_ringing.txt vdiff

let edge_time = 1n
let window_end = 9n
.include ../../benches/subdac/glitch.ctl

let edge_time = 9n
let window_end = 17n
.include ../../benches/subdac/glitch.ctl
.endc
.end
