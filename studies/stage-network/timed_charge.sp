* stage network C: sub-DAC current switched onto the summing nodes for a fixed time
.include ../../benches/subdac/stage_clock.inc
.include ../../benches/subdac/stage_amplifier.sp
.param vreset={vcm}
.include ../../benches/subdac/stage_capacitive.inc
.param rdump=1k

xdut code code code dac_p dac_n iref avdd avss dvdd dvss subdac

* sampling capacitors, the input then vcm
x_input_p bottom_p in_p phi1 switch_high
x_input_n bottom_n in_n phi1 switch_high
x_hold_p bottom_p cm_in phi2 switch_high
x_hold_n bottom_n cm_in phi2 switch_high
cs_p bottom_p sum_p 2p
cs_n bottom_n sum_n 2p

* Charge window of 2 ns (2 pF x 140 mV / 140 uA), 4 ns after the code edge so that the DAC has
* settled into its dump. One control drives both switches of a side, so the DAC node is never
* left open, nor is the summing node ever tied to the dump. Its 1 ps edges are breakpoints of the
* transient, which holds the window's length to the ps at a 10 ps step (50 ps edges gave 0.2 % of
* charge between 10 ps and 2 ps).
.param t_wait=4n t_window=2n
vwindow window 0 dc {vdd} pulse(0 {vdd} {t_first + t_wait} 1p 1p {t_window - 1p} {t_period})
x_dump_p dac_p dump_p window switch_low
x_dump_n dac_n dump_n window switch_low
rdump_p dump_p cm_in {rdump}
rdump_n dump_n cm_in {rdump}
x_charge_p dac_n sum_p window switch_high
x_charge_n dac_p sum_n window switch_high

.control
let ideal_step = 0
.include ../../benches/subdac/stage_figures.ctl
.endc
.end
