* supplies, two-phase clock, code and input of the stage-network decks
.param gm_scale=1
.param vocm=0.6

* supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
vdvss dvss 0 0
iref avdd iref {iref}

* virtual ground and output common mode
vcm_in cm_in 0 {vcm}
vcm_out cm_out 0 {vocm}

* Four cycles of a sample phase then an amplify phase. figures.ctl runs the transient to the end of
* the fourth cycle, 122 ns, so its tran line changes with these times.
.param t_sample=6n t_amplify=24n t_gap=0.25n t_edge=50p
.param t_period={t_sample + t_amplify + 2 * t_gap}
.param t_first={t_sample + t_gap}

* The dc values hold the amplify phase for the loop analysis, the transient starts sampling
vphi1 phi1 0 dc 0 pulse({vdd} 0 {t_sample} {t_edge} {t_edge} {t_amplify + 2 * t_gap - 2 * t_edge} {t_period})
vphi2 phi2 0 dc {vdd} pulse(0 {vdd} {t_first} {t_edge} {t_edge} {t_amplify - 2 * t_edge} {t_period})

* codes 0, 7, 0, 0, each from the start of its amplify phase as the comparator latch delivers it
vcode code 0 dc 0 pulse(0 {vdd} {t_period + t_first} {t_edge} {t_edge} {t_period - t_edge} {4 * t_period})

* input 0, 0, 0, then -140 mV differential for the fourth sample
vin_p in_p 0 dc {vcm} pulse({vcm} {vcm - 0.07} {3 * t_period - t_gap} {t_edge} {t_edge} {2 * t_period} {4 * t_period})
vin_n in_n 0 dc {vcm} pulse({vcm} {vcm + 0.07} {3 * t_period - t_gap} {t_edge} {t_edge} {2 * t_period} {4 * t_period})

* Switches of 10 Ohm, closed above half the supply or below it. They are conductances of B sources
* because an sw element is open in the .ac analysis whatever its control.
.subckt switch_high a b control
b_switch a b i = v(a, b) * (1e-12 + 0.05 * (1 + tanh((v(control) - {vdd / 2}) / 0.02)))
.ends switch_high
.subckt switch_low a b control
b_switch a b i = v(a, b) * (1e-12 + 0.05 * (1 - tanh((v(control) - {vdd / 2}) / 0.02)))
.ends switch_low
