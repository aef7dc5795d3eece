* differential RC step, 100 ps on both edges
vrise inp 0 pulse(0 1 1n 1p 1p 3n 10n)
vfall inn 0 pulse(1 0 1n 1p 1p 3n 10n)
rp inp outp 1k
rn inn outn 1k
cp outp 0 100f
cn outn 0 100f

.control
tran 1p 8n 0 1p
let vdiff = v(outp) - v(outn)
let full_scale = 2

meas tran edge_rise when v(inp)=0.5 rise=1
let edge_time = edge_rise
let window_end = 4n
.include ../../benches/subdac/settle.ctl

meas tran edge_fall when v(inp)=0.5 fall=1
let edge_time = edge_fall
let window_end = 8n
.include ../../benches/subdac/settle.ctl
.endc
.end
