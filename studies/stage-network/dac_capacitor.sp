* stage network B: sub-DAC terminated to 0.82 V, its voltage carried onto a capacitor of its own
.include ../../benches/subdac/stage_clock.inc
.include ../../benches/subdac/stage_amplifier.sp
.param vreset={vcm}
.include ../../benches/subdac/stage_capacitive.inc

xdut code code code dac_p dac_n iref avdd avss dvdd dvss subdac

* termination, so that the outputs sit between 0.68 V and 0.82 V
vcm_dac cm_dac 0 0.82
rterm_p dac_p cm_dac 2k
rterm_n dac_n cm_dac 2k

* sampling capacitors, the input then vcm
x_input_p bottom_p in_p phi1 switch_high
x_input_n bottom_n in_n phi1 switch_high
x_hold_p bottom_p cm_in phi2 switch_high
x_hold_n bottom_n cm_in phi2 switch_high
cs_p bottom_p sum_p 2p
cs_n bottom_n sum_n 2p

* DAC capacitors, 0.82 V then the opposite DAC output; (1 pF / 2 pF) x (2 kOhm / 1 kOhm) = 1
x_precharge_p dac_bottom_p cm_dac phi1 switch_high
x_precharge_n dac_bottom_n cm_dac phi1 switch_high
x_dac_p dac_bottom_p dac_n phi2 switch_high
x_dac_n dac_bottom_n dac_p phi2 switch_high
cd_p dac_bottom_p sum_p 1p
cd_n dac_bottom_n sum_n 1p

.control
let ideal_step = 0
.include ../../benches/subdac/stage_figures.ctl
.endc
.end
