* stand-in for the sub-DAC with no capacitance on its outputs
.subckt subdac b[2] b[1] b[0] outp outn iref avdd avss dvdd dvss
rp outp avss 1meg
rn outn avss 1meg
riref iref avss 60k
.ends
