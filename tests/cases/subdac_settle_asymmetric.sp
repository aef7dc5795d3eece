* RC step charged through 1 kOhm and discharged through 2 kOhm
vin in 0 pulse(0 1 1n 1p 1p 3n 10n)
bcharge in out i = (v(in) - v(out)) / (v(in) > v(out) ? 1000 : 2000)
cload out 0 100f

.control
tran 1p 8n 0 1p
let vdiff = v(out)
let full_scale = 1

meas tran edge_rise when v(in)=0.5 rise=1
let edge_time = edge_rise
let window_end = 4n
.include ../../benches/subdac/settle.ctl

meas tran edge_fall when v(in)=0.5 fall=1
let edge_time = edge_fall
let window_end = 8n
.include ../../benches/subdac/settle.ctl
.endc
.end
