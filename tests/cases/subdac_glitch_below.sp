* rising step that first kicks below the lower level
* -16 mV at 1.5 ns on a 1 ns base below -10 mV, then up to +10 mV: 0.5 x 6 mV x 1 ns = 3 pV s
vout out 0 pwl(0 -10m 1n -10m 1.5n -16m 2n -10m 2.1n 10m 8n 10m)
rload out 0 1k

.control
tran 10p 8n 0 10p
let vdiff = v(out)
let edge_time = 1n
let window_end = 5n
.include ../../benches/subdac/glitch.ctl
.endc
.end
