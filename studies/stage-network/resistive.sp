* stage network D: resistive feedback around the amplifier, sub-DAC on the summing nodes
.include ../../benches/subdac/stage_clock.inc
.include ../../benches/subdac/stage_amplifier.sp

xdut code code code dac_p dac_n iref avdd avss dvdd dvss subdac

* Each DAC output on the opposite summing node, so that code 0 raises res_p. The clock only marks
* the cycles here.
vtie_p dac_n sum_p 0
vtie_n dac_p sum_n 0
rf_p sum_p res_p 1k
rf_n sum_n res_n 1k
cl_p res_p 0 0.5p
cl_n res_n 0 0.5p

* amplifier, with the loop broken at its sense inputs
xinput sum_p sum_n amp_input
vloop_p sense_p sum_p dc 0 ac 0.5
vloop_n sense_n sum_n dc 0 ac 0.5 180
xamp sense_p sense_n res_p res_n cm_out residue_amp gm_scale={gm_scale}

.control
* no input path: the DAC step against its ideal, 1 kOhm x -140 uA
let ideal_step = -0.14
.include ../../benches/subdac/stage_figures.ctl
.endc
.end
