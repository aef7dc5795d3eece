* sub-DAC analog core under ideal gate drive, shared by the core benches
.param vcm = 0.75
.param iref = 10u

vavdd avdd 0 {vdd}
iref avdd iref {iref}
vp outp 0 dc {vcm} ac 1
vn outn 0 {vcm}

* the code as a voltage, swept over 0 to 7, turns on lines t0 to t(code-1)
vcode code 0 0
bq0 q0 0 v = v(avdd) * u(v(code) - 0.5)
bq1 q1 0 v = v(avdd) * u(v(code) - 1.5)
bq2 q2 0 v = v(avdd) * u(v(code) - 2.5)
bq3 q3 0 v = v(avdd) * u(v(code) - 3.5)
bq4 q4 0 v = v(avdd) * u(v(code) - 4.5)
bq5 q5 0 v = v(avdd) * u(v(code) - 5.5)
bq6 q6 0 v = v(avdd) * u(v(code) - 6.5)
bqb0 qb0 0 v = v(avdd) - v(q0)
bqb1 qb1 0 v = v(avdd) - v(q1)
bqb2 qb2 0 v = v(avdd) - v(q2)
bqb3 qb3 0 v = v(avdd) - v(q3)
bqb4 qb4 0 v = v(avdd) - v(q4)
bqb5 qb5 0 v = v(avdd) - v(q5)
bqb6 qb6 0 v = v(avdd) - v(q6)

xdut q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 outp outn iref avdd 0 0 subdac_core
