* overshoot and undershoot decaying linearly over 1 ns, sampled every 50 ps
vout out 0 pwl(0 0 1n 0 1.001n 1.01 2.001n 1 6n 1 6.001n -0.01 7.001n 0 10n 0)
rload out 0 1k

.control
tran 50p 10n 0 50p
let vdiff = v(out)
let full_scale = 1

let edge_time = 1n
let window_end = 5n
.include ../../benches/subdac/settle.ctl

let edge_time = 6n
let window_end = 10n
.include ../../benches/subdac/settle.ctl
.endc
.end
