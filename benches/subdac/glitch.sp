* sub-DAC glitch, code 3 to 4 and back, decoder and array on one supply and substrate network
.include supply_network.sp
vsupply supply 0 {vdd}
.param substrate_scale = 1 decoder_path_scale = 1 lumped_junctions = 0
xnetwork supply 0 avdd avss dvdd dvss supply_network substrate_scale={substrate_scale}
+ decoder_path_scale={decoder_path_scale} lumped_junctions={lumped_junctions}
iref avdd iref {iref}

* code 3 (011) to 4 (100) at 1 ns and back at 11 ns, every bit at once
vb2 b2 0 pulse(0 {vdd} 1n 50p 50p 9.95n 40n)
vb1 b1 0 pulse({vdd} 0 1n 50p 50p 9.95n 40n)
vb0 b0 0 pulse({vdd} 0 1n 50p 50p 9.95n 40n)

vcm cm 0 {vcm}
rp outp cm {rload}
rn outn cm {rload}
cp outp 0 {cload}
cn outn 0 {cload}
xdut b2 b1 b0 outp outn iref avdd avss dvdd dvss subdac

.control
tran 10p 21.5n
let vdiff = v(outp) - v(outn)
let half = v(supply)[0] / 2

meas tran edge_rise when v(b2)=$&half rise=1
let edge_time = edge_rise
let window_end = 11e-9
.include glitch.ctl

meas tran edge_fall when v(b2)=$&half fall=1
let edge_time = edge_fall
let window_end = 21e-9
.include glitch.ctl
.endc
.end
