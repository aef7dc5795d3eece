* two-pole model of the residue amplifier and its input capacitance

* The outputs fall when inp rises above inn. Each input drives no current, so a source in series
* with an input breaks the loop exactly. rout stays fixed when gm_scale moves g_m1.
.subckt residue_amp inp inn outp outn vocm gm_scale=1
.param gm1={2.9m * gm_scale}
.param rout={1000 / 2.9m}
.param rpole=1k
.param cpole={1 / (2 * 3.14159265 * 270e6 * rpole)}

* input pair, half of g_m1 v_id on each side
g_input_p 0 pole_p inp inn {gm1 / 2}
g_input_n pole_n 0 inp inn {gm1 / 2}

* folding node with the second pole
r_pole_p pole_p 0 {rpole}
c_pole_p pole_p 0 {cpole}
r_pole_n pole_n 0 {rpole}
c_pole_n pole_n 0 {cpole}

* output stage, unity current gain
g_output_p outp 0 pole_p 0 {1 / rpole}
g_output_n outn 0 pole_n 0 {1 / rpole}
r_out_p outp vocm {rout}
r_out_n outn vocm {rout}
c_out_p outp 0 0.1p
c_out_n outn 0 0.1p

* ideal common-mode feedback
b_cmfb_p 0 outp i = 1 * (v(vocm) - (v(outp) + v(outn)) / 2)
b_cmfb_n 0 outn i = 1 * (v(vocm) - (v(outp) + v(outn)) / 2)

* input-pair current of each side in mA, for the slew figure
e_current current 0 inp inn {gm1 / 2 * 1000}
.ends residue_amp

* gate capacitance of a 100 um input device on each summing node
.subckt amp_input sum_p sum_n
c_input_p sum_p 0 0.16p
c_input_n sum_n 0 0.16p
.ends amp_input
