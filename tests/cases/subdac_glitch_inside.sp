* dips that stay inside the band on a falling and a rising step
* Falling: +10 mV, -6 mV at 1.2 ns, +4 mV at 1.6 ns, -10 mV at 2 ns. The rising step at 5 ns mirrors it.
* Both read 0. An integral of v - v_final from the edge would read 2.4 + 3.6 + 2.8 = 8.8 pV s in size on
* each.
vout out 0 pwl(0 10m 1n 10m 1.2n -6m 1.6n 4m 2n -10m 5n -10m 5.2n 6m 5.6n -4m 6n 10m 9n 10m)
rload out 0 1k

.control
tran 10p 9n 0 10p
let vdiff = v(out)

let edge_time = 1n
let window_end = 5n
.include ../../benches/subdac/glitch.ctl

let edge_time = 5n
let window_end = 9n
.include ../../benches/subdac/glitch.ctl
.endc
.end
