* summing nodes, feedback capacitors, load and amplifier of the capacitive stages

* reset in the sample phase, the summing nodes to vreset, which the deck sets
vreset cm_sum 0 {vreset}
x_reset_p sum_p cm_sum phi1 switch_high
x_reset_n sum_n cm_sum phi1 switch_high
x_output_p res_p cm_out phi1 switch_high
x_output_n res_n cm_out phi1 switch_high

* feedback and load
cf_p sum_p res_p 0.5p
cf_n sum_n res_n 0.5p
cl_p res_p 0 0.5p
cl_n res_n 0 0.5p

* Bias of the floating summing nodes for the loop analysis. 1 kH passes under 1 pA in a cycle, so the
* transient does not see it.
lbias_p sum_p cm_sum 1k
lbias_n sum_n cm_sum 1k

* amplifier, with the loop broken at its sense inputs
xinput sum_p sum_n amp_input
vloop_p sense_p sum_p dc 0 ac 0.5
vloop_n sense_n sum_n dc 0 ac 0.5 180
xamp sense_p sense_n res_p res_n cm_out residue_amp gm_scale={gm_scale}
