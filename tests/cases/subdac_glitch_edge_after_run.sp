* edge and window after the run
vout out 0 pwl(0 -10m 1n -10m 1.01n 10m 2n 10m 2.5n 14m 3n 10m 8n 10m)
rload out 0 1k

.control
tran 10p 8n 0 10p
let vdiff = v(out)
let edge_time = 9n
let window_end = 10n
.include ../../benches/subdac/glitch.ctl
.endc
.end
