* sub-DAC in the stage: terminated to 0.785 V, its voltage carried onto the sampling capacitors
.include stage_clock.inc
.include stage_amplifier.sp

* The summing nodes reset to 0.9 V rather than vcm, so that the amplifier's NMOS input pair keeps
* room for its tail (the stage network report)
.param vreset=0.9
.include stage_capacitive.inc

xdut code code code dac_p dac_n iref avdd avss dvdd dvss subdac

* On the extracted block this transient stopped at its first time point ("timestep too small" at
* a decoder output), so ngspice adds 10 aF from every node to ground: 1,422 nodes and about 14 fF
* over the whole block, 0.03 % of an output's wiring on its own node
.options cshunt=1e-17

* termination
.param vterm=0.785
vterm cm_term 0 {vterm}
rterm_p dac_p cm_term 1k
rterm_n dac_n cm_term 1k

* Sampling capacitors: the input in the sample phase, the sub-DAC in the amplify phase. Each takes
* the opposite DAC output, so that code 0 adds +70 mV to the input.
x_input_p bottom_p in_p phi1 switch_high
x_input_n bottom_n in_n phi1 switch_high
x_dac_p bottom_p dac_n phi2 switch_high
x_dac_n bottom_n dac_p phi2 switch_high
cs_p bottom_p sum_p 2p
cs_n bottom_n sum_n 2p

.control
let ideal_step = 0
.include stage_figures.ctl
.endc
.end
