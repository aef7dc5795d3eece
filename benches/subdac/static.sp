* supplies, reference and the code swept as a voltage, for the static benches
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
vdvss dvss 0 0
iref avdd iref {iref}

* the code as a voltage, swept over 0 to 7, sets the three bits at the decoder's supply
vcode code 0 0
bb2 b2 0 v = v(dvdd) * u(v(code) - 3.5)
bb1 b1 0 v = v(dvdd) * (u(v(code) - 1.5) - u(v(code) - 3.5) + u(v(code) - 5.5))
bb0 b0 0 v = v(dvdd) * (u(v(code) - 0.5) - u(v(code) - 1.5) + u(v(code) - 2.5) - u(v(code) - 3.5)
+ + u(v(code) - 4.5) - u(v(code) - 5.5) + u(v(code) - 6.5))
