* window from the first sample to the last
* edge at 0 on -10 mV, window end at 8 ns on +10 mV, triangle of 0.5 x 4 mV x 1 ns = 2 pV s
vout out 0 pwl(0 -10m 1n -10m 1.01n 10m 2n 10m 2.5n 14m 3n 10m 8n 10m)
rload out 0 1k

.control
tran 10p 8n 0 10p
let vdiff = v(out)
let edge_time = 0
let window_end = 8n
.include ../../benches/subdac/glitch.ctl
.endc
.end
