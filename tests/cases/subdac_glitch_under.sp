* triangle just under the 5 pV s row
* +20 mV at 2.495 ns on a 0.99 ns base above +10 mV: 0.5 x 10 mV x 0.99 ns = 4.95 pV s
vout out 0 pwl(0 -10m 1n -10m 1.01n 10m 2n 10m 2.495n 20m 2.99n 10m 8n 10m)
rload out 0 1k

.control
tran 10p 8n 0 10p
let vdiff = v(out)
let edge_time = 1n
let window_end = 5n
.include ../../benches/subdac/glitch.ctl
.endc
.end
