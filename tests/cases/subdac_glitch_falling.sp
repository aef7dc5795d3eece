* falling step with an undershoot below the lower level
* +10 mV to -10 mV at 1 ns, then -15 mV at 2.5 ns on a 1 ns base: 0.5 x 5 mV x 1 ns = 2.5 pV s
vout out 0 pwl(0 10m 1n 10m 1.01n -10m 2n -10m 2.5n -15m 3n -10m 8n -10m)
rload out 0 1k

.control
tran 10p 8n 0 10p
let vdiff = v(out)
let edge_time = 1n
let window_end = 5n
.include ../../benches/subdac/glitch.ctl
.endc
.end
