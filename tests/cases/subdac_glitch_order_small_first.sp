* 3 to 4 with a 2 pV s glitch, then 4 to 3 with a 3 pV s glitch
* undershoot -14 mV at 2.5 ns on a 1 ns base: 0.5 x 4 mV x 1 ns = 2 pV s
* overshoot +16 mV at 6.5 ns on a 1 ns base: 0.5 x 6 mV x 1 ns = 3 pV s
vout out 0 pwl(0 10m 1n 10m 1.01n -10m 2n -10m 2.5n -14m 3n -10m
+ 5n -10m 5.01n 10m 6n 10m 6.5n 16m 7n 10m 9n 10m)
rload out 0 1k

.control
tran 10p 9n 0 10p
let vdiff = v(out)

let edge_time = 1n
let window_end = 5n
.include ../../benches/subdac/glitch.ctl

let edge_time = 5n
let window_end = 9n
.include ../../benches/subdac/glitch.ctl
.endc
.end
