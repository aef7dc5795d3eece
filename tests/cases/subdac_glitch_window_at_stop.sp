* window ending at the stop time of a run that ends a rounding error short of it
* The pulse's second period starts at 1n + 20n, which ngspice places at 20.9999999999999994 ns, and the run
* ends there, short of 21e-9. Falling step at 6.001 ns, then a triangle of 0.5 x 4 mV x 1 ns = 2 pV s
* below -10 mV.
vstep step 0 pulse(-10m 10m 1n 1p 1p 5n 20n)
vpulse out step pwl(0 0 7n 0 7.5n -4m 8n 0)
rload out 0 1k

.control
tran 2p 21n
let vdiff = v(out)
let edge_time = 6.001n
let window_end = 21e-9
.include ../../benches/subdac/glitch.ctl
.endc
.end
