* stand-in for the sub-DAC: a 1 MOhm output resistance and a known capacitor on each output
.subckt subdac b[2] b[1] b[0] outp outn iref avdd avss dvdd dvss
rp outp avss 1meg
cp outp avss 30f
rn outn avss 1meg
cn outn avss 45f
riref iref avss 60k
.ends
