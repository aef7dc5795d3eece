* band edges crossed between samples 500 ps apart
* Rising step at 1 ns, then +8 mV at 2 ns, +14 mV at 3 ns and +9 mV at 4 ns. The line crosses +10 mV at
* 2.3333 ns and 3.8 ns, so the area is 0.5 x 4 mV x 1.4667 ns = 2.9333 pV s.
* The falling step at 5 ns mirrors it below -10 mV, 2.9333 pV s.
vout out 0 pwl(0 -10m 1n -10m 1.01n 10m 2n 8m 3n 14m 4n 9m 4.5n 10m
+ 5n 10m 5.01n -10m 6n -8m 7n -14m 8n -9m 8.5n -10m 9n -10m)
rload out 0 1k

.control
tran 500p 9n 0 500p
let vdiff = v(out)
wrdata subdac_glitch_crossing.txt vdiff

let edge_time = 1n
let window_end = 5n
.include ../../benches/subdac/glitch.ctl

let edge_time = 5n
let window_end = 9n
.include ../../benches/subdac/glitch.ctl
.endc
.end
