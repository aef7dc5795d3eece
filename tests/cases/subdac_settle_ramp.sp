* RC behind a ramp that is still rising when the window ends
vin in 0 pulse(0 1 1n 10n 1p 3n 20n)
rload in out 1k
cload out 0 100f

.control
tran 1p 8n 0 1p
let vdiff = v(out)
let full_scale = 1
let edge_time = 1n
let window_end = 8n
.include ../../benches/subdac/settle.ctl
.endc
.end
