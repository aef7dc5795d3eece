* RC steps 3 to 4 and back, 400 ps behind the code edges, no glitch
* Both outputs settle monotonically with tau = 1 kOhm x 50 fF = 50 ps, so vdiff never leaves the band
* and both steps read 0. An integral of v - v_final from the edge would read
* 20 mV x (400 ps + 50 ps) = 9 pV s on each.
vcode code 0 pulse(0 1.8 1n 1p 1p 5n 20n)
vdrivep drivep 0 pulse(5m -5m 1.4n 1p 1p 5n 20n)
vdriven driven 0 pulse(-5m 5m 1.4n 1p 1p 5n 20n)
rp drivep outp 1k
rn driven outn 1k
cp outp 0 50f
cn outn 0 50f

.control
tran 2p 12n 0 2p
let vdiff = v(outp) - v(outn)
wrdata subdac_glitch_rc.txt vdiff

meas tran edge_rise when v(code)=0.9 rise=1
let edge_time = edge_rise
let window_end = 6n
.include ../../benches/subdac/glitch.ctl

meas tran edge_fall when v(code)=0.9 fall=1
let edge_time = edge_fall
let window_end = 12n
.include ../../benches/subdac/glitch.ctl
.endc
.end
