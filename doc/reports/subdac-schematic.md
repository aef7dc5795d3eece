# Sub-DAC schematic

The sub-DAC is a 3-bit thermometer current-steering DAC. A decoder turns the code `b[2:0]` into
seven lines `t0` to `t6`, with t_k high when the code exceeds k. Each line goes through a driver
that gives the gates `q_k` and `qb_k` of one switch pair, and the pair steers one 10 uA unit to
`outp` when t_k is high and to `outn` otherwise. Into 1 kΩ to `vcm` on each side the differential
output is (7 − 2k) × 10 mV, +70 mV at code 0 and −70 mV at code 7, and the `step` bench shows
exactly that sense (+69.98 mV and −69.98 mV at tt).

The schematic is `xschem/subdac.sch`. Its device sizes are placeholders that `make netlists`
fills from `sizing/sizes.tcl`, and it places the sized switch pair and unit array of the
primitive library by name. Every figure below comes from `signoff run signoff/subdac.toml` in the
`make test` run of 2026-12-22 at 23:54 UTC (commit 2c72ebf), on the schematic netlist at the seven corners and 40 mismatch samples, unless the text
names another run.

| Pin | Function |
|---|---|
| `b[2:0]` | code, `b[2]` the MSB. Each bit must be driven by a `sky130_fd_sc_hd__buf_8` or stronger on the 1.2 V supply. With a `buf_4` a bit the 0-to-7 step misses the 4 ns settling row at ss, −40 °C. |
| `outp`, `outn` | current outputs |
| `iref` | 10 uA reference, sunk by the block |
| `avdd`, `avss` | analog supply and ground (`avss` on the isolated p-well) |
| `dvdd`, `dvss` | decoder and driver supply and ground |

## Circuit

Every device and its size:

| Part | Instances | Device | W / L (um) | Fingers | Supply |
|---|---|---|---|---|---|
| bit inverters | 2 × `inv_16` in parallel on `b[2]`, 1 × `inv_16` on each of `b[1]` and `b[0]` | `sky130_fd_sc_hd` | kit cell | | `dvdd`, `dvss` |
| line t0 | `nand3_4` of the inverted bits | `sky130_fd_sc_hd` | kit cell | | `dvdd`, `dvss` |
| line t1 | `nand2_4` of the inverted bits `b2n` and `b1n` | `sky130_fd_sc_hd` | kit cell | | `dvdd`, `dvss` |
| line t2 | `nand2_4` of `b2n` and a `nand2_2` of `b[1]` and `b[0]` | `sky130_fd_sc_hd` | kit cell | | `dvdd`, `dvss` |
| line tb3 (t3 inverted) | `inv_4` of `b[2]` | `sky130_fd_sc_hd` | kit cell | | `dvdd`, `dvss` |
| line tb4 (t4 inverted) | `o21ai_4` of `b[1]`, `b[0]` and `b[2]` | `sky130_fd_sc_hd` | kit cell | | `dvdd`, `dvss` |
| line tb5 (t5 inverted) | `nand2_2` of `b[2]` and `b[1]` | `sky130_fd_sc_hd` | kit cell | | `dvdd`, `dvss` |
| line tb6 (t6 inverted) | `nand3_2` of `b[2]`, `b[1]` and `b[0]` | `sky130_fd_sc_hd` | kit cell | | `dvdd`, `dvss` |
| driver inverter | 7 × N and P | `nfet_01v8` / `pfet_01v8` | 0.42 / 0.15, 0.84 / 0.15 | 1 | `dvdd`, `dvss` |
| driver pass gate | 7 × N and P | `nfet_01v8` / `pfet_01v8` | 0.42 / 0.15, 0.84 / 0.15 | 1 | `dvdd`, `dvss` |
| driver outputs | 7 × 2 × N and P | `nfet_01v8` / `pfet_01v8` | 0.42 / 0.15, 2.4 / 0.15 | 1 | `dvdd`, `dvss` |
| switches | 7 × 2 | `nfet_01v8_lvt` | 4.0 / 0.35 | 2 | body `avss` |
| dummies | 7 × 2 | `nfet_01v8_lvt` | 2.0 / 0.35 | 1 | body `avss` |
| cascodes | 8 (reference and 7 units) | `nfet_01v8_lvt` | 8.0 / 1.0 | 2 | body `avss` |
| unit array | 8 groups × 4 segments, 28 dummy segments | `nfet_01v8_lvt` | 6.3 / 12.6 a segment | 1 | body `avss` |
| reference copy | 1 | `nfet_01v8_lvt` | 25.2 / 12.6 | 4 | `avss` |
| bias mirror | 2 | `pfet_01v8_lvt` | 16.0 / 2.0 | 4 | `avdd` |
| bias diode | 1 | `nfet_01v8_lvt` | 1.0 / 1.9 | 1 | `avss` |
| cascode gate capacitor | 1 | `nfet_01v8_lvt` | 12.0 / 10.0 | 1 | `avss` |

The reference is group 0 of the array, diode-connected through its own cascode, so its drain sits
where the units' drains sit. The other seven groups are the units of lines t0 to t6.

The decoder was first drawn as one positive cell a line (`or3`, `or2`, `a21o`, `buf`, `o21a`,
`and2`, `and3`). At 1.2 V and ss, −40 °C the kit's high-threshold PMOS stacks make the falling
edges of the OR lines slow: `t0` fell 3.7 ns and `t1` 2.1 ns after the code edge, and the 7 to 0
step settled in 5.4 ns against the 4 ns row. The lines with a three- or two-high PMOS stack now
come from inverted bits, so that they fall through an NMOS stack. With `inv_4` bit inverters that
decoder's slowest line was `t6` rising, 0.76 ns after the code edge at ss, −40 °C. The layout
report, "Settling", says how the decoder in the table above came about.

Each driver gives `q` through two inverters and `qb` through a pass gate and one inverter, so both
see two stages. The output stage pulls up with a 2.4 um PMOS against a 0.42 um NMOS, so `q` and
`qb` cross high and the pair is never left with both switches off. The crossing sits at 0.90 V to
1.04 V over the corners (`crossing_v` of the `step` bench). It is a trade: a crossing near
1.1 V lifts the shared source of the pair while both switches conduct, and the rising code edge
then settles slowly, while a crossing near 0.8 V pulls it down and slows the falling edge. At
ss, −40 °C and 1.14 V, 2.0 um gave 3.41 ns and 4.07 ns for the two edges and 2.4 um gives 3.23 ns
and 3.56 ns (the crossing runs below). The other trials ran outside CI on copies of signoff's
`step` run at ss, −40 °C, each with one change to its netlist, under signoff's ngspice settings.

### Bias branch

The block has one reference input. `iref` flows into the reference group, whose gate it sets. A
copy of the reference (one source device of the sized unit, without a cascode) sinks 10 uA from a
`pfet_01v8_lvt` diode, and the mirror's second PMOS sends 10 uA into the 1 um / 1.9 um diode that
sets the cascode gate `vcas`. The copy's drain sits at the PMOS diode's gate, 0.33 V to 0.73 V
over the corners, while the reference's source device sees 0.22 V to 0.32 V, so the copy runs
3 % high (10.29 uA to 10.37 uA). The mirror's output sits at `vcas`, 0.3 V to 0.4 V under `avdd`,
against 0.5 V to 0.9 V on its diode, so it runs low by about the same amount, and the bias diode
gets 9.77 uA (ss, 125 °C) to 10.11 uA (ff, 125 °C). These currents come from one operating point
a corner, read from the devices of the `dc` deck's netlist outside CI. The branch runs at the full
unit current, so the sizing script's diode scaling leaves the diode at 1 um / 1.9 um.

| Corner | `avdd` current (uA) | bias branch (uA) | `vcas` (V) | switch source (V) | supply current (uA) |
|---|---|---|---|---|---|
| tt | 29.96 | 19.96 | 0.866 | 0.510 | 99.9 |
| tt, −40 °C | 29.97 | 19.97 | 0.857 | 0.483 | 99.9 |
| tt, 125 °C | 29.90 | 19.90 | 0.879 | 0.530 | 100.1 |
| ss, −40 °C | 29.78 | 19.78 | 0.888 | 0.459 | 99.7 |
| ss, 125 °C | 29.66 | 19.66 | 0.911 | 0.514 | 99.7 |
| ff, −40 °C | 30.13 | 20.13 | 0.826 | 0.506 | 100.1 |
| ff, 125 °C | 30.14 | 20.14 | 0.847 | 0.543 | 101.1 |

The `avdd` current is the reference, the copy and the mirror output. The bias branch column is it
less the 10 uA reference, so both legs together. The ground pins return the seven units, the
reference, both bias legs and the decoder's leakage, about 100 uA, which leaves 18.9 uA of the
120 uA row at ff, 125 °C.

`vcas` is a high-impedance node. Its diode has 16 kΩ to 22 kΩ at 10 uA (g_m/I_D of 4.5 to 6.2 per
volt by the sizing fits), and every code step kicks it through the cascodes' gate capacitance. Without a capacitor on it, the drains of the large source
devices followed `vcas` for several nanoseconds after an edge, and their drain capacitance (a few
hundred fF for 318 um² of gate) carried the difference as output current. A 12 um / 10 um lvt
NMOS on `vcas`, about 1 pF of gate in inversion, took the 0 to 7 step at ss, −40 °C from 4.17 ns
to 2.10 ns with the first decoder.

### Unit slice with the bias branch

The unit-slice benches now take their cascode bias through the same copy and mirror in place of
the ideal 10 uA source. In the primitive sign-off of the `make test` run of 2026-12-22 at 23:54 UTC (commit 2c72ebf) the lvt slice gives:

| Corner | Unit current (uA) | r_out (MΩ) | Source margin (mV) | Cascode margin (mV) |
|---|---|---|---|---|
| tt | 9.998 | 177.7 | 32.0 | 145.8 |
| tt, −40 °C | 9.996 | 497.9 | 28.2 | 180.7 |
| tt, 125 °C | 9.999 | 53.0 | 31.6 | 84.5 |
| ss, −40 °C | 9.995 | 756.9 | 34.4 | 147.0 |
| ss, 125 °C | 9.998 | 55.3 | 36.9 | 58.1 |
| ff, −40 °C | 9.997 | 268.2 | 22.3 | 212.8 |
| ff, 125 °C | 10.000 | 48.2 | 26.4 | 107.2 |

Against the ideal source the least source margin fell from 23.7 mV to 22.3 mV (ff, −40 °C) and
the least r_out from 48.9 MΩ to 48.2 MΩ (ff, 125 °C). The bias diode's current is within 2.3 % of
10 uA at every corner, well inside the 12 % that would use up the source margin.

## Rows at seven corners

| Row | Limit | tt | tt, −40 °C | tt, 125 °C | ss, −40 °C | ss, 125 °C | ff, −40 °C | ff, 125 °C | Least margin |
|---|---|---|---|---|---|---|---|---|---|
| unit current (uA) | 9.5 to 10.5 | 9.998 | 9.996 | 9.999 | 9.995 | 9.998 | 9.997 | 10.000 | 0.495 uA at ss, −40 °C |
| unit mismatch σ (%) | ≤ 0.5 | 0.279 | 0.336 | 0.233 | 0.337 | 0.233 | 0.335 | 0.233 | 0.163 % at ss, −40 °C |
| r_out (MΩ) | ≥ 2 | 177.2 | 493.9 | 53.0 | 741.2 | 55.0 | 274.3 | 48.3 | 46.3 MΩ at ff, 125 °C |
| settling (ns) | ≤ 4 | 1.19 | 1.39 | 1.26 | 2.19 | 1.58 | 1.03 | 1.13 | 1.81 ns at ss, −40 °C |
| PSRR (dB) | ≥ 40 | 47.7 | 47.5 | 46.0 | 45.8 | 44.4 | 48.3 | 47.4 | 4.4 dB at ss, 125 °C |
| supply current (uA) | ≤ 120 | 99.9 | 99.9 | 100.1 | 99.7 | 99.7 | 100.1 | 101.1 | 18.9 uA at ff, 125 °C |
| source margin (mV) | ≥ 0 | 32.0 | 28.2 | 31.6 | 34.8 | 37.3 | 21.9 | 26.0 | 21.9 mV at ff, −40 °C |
| cascode margin (mV) | ≥ 0 | 145.8 | 180.7 | 84.5 | 148.3 | 58.9 | 211.7 | 106.7 | 58.9 mV at ss, 125 °C |

The unit current is the least of the seven code steps, the settling time the greater of the two
edges, and the supply current the greatest of the eight codes. The margins are project rows of
unit 0 with every unit at `outp` and `outp` at 0.6 V. All six binding rows and both margin rows
are met on the schematic, so none needs a pending row for ROW/schematic. Each stays open in
`signoff/pending` until the layout exists.

The figures of our own benches were each compared once with a hand value or a second
simulation. The supply current is 7 × 10 uA for the units and 3 × 10 uA for the reference and
the two bias legs, 100 uA, against 99.9 uA at tt. The `dc` bench's margins and the `rout` bench
match the unit slice at tt (32.0 mV source margin in both, 177.2 MΩ against 177.7 MΩ). The PSRR
figure is checked by a transient below. The settling time and the INL and DNL come from the
control scripts that `tests/test_subdac_scripts.py` holds to hand calculations (6.2146 τ of an RC
on either edge, and fixed unit weights).

## Mismatch, INL and DNL

Each of the 40 samples at each corner draws the kit's mismatch. The `mc` bench takes the seven
unit weights from the steps of the `outp` current between adjacent codes, and
`benches/subdac/inl_dnl.ctl` gives each unit's deviation from the mean of its sample, the INL
against the end-point line and the DNL, with the mean unit as the LSB. The tests hold that script
to a hand calculation on fixed weights.

| Line | t0 | t1 | t2 | t3 | t4 | t5 | t6 |
|---|---|---|---|---|---|---|---|
| σ at ss, −40 °C (%) | 0.337 | 0.287 | 0.317 | 0.282 | 0.300 | 0.338 | 0.289 |
| σ at ss, 125 °C (%) | 0.233 | 0.198 | 0.218 | 0.194 | 0.207 | 0.233 | 0.199 |

Every unit holds the 0.5 % row with its own project row. σ is greatest at −40 °C, where g_m/I_D is
highest, and the cold figures are close to the sizing target of 0.35 %. The worst INL is
0.0110 LSB and the worst DNL 0.0095 LSB, both at ff, −40 °C, against 0.0078 LSB. Both stretch
rows are missed at the cold corners and met at 125 °C (0.0077 LSB and 0.0066 LSB at most).

### What the INL and DNL rows ask of the array

`tclsh studies/subdac_matching.tcl` draws 2,000 sets of 40 samples of seven units and takes the
worst INL and DNL of each set. In units of the unit's relative σ the worst of 40 has a median of
3.50 (INL) and 2.81 (DNL), and 4.27 and 3.31 at the 90th percentile. So at σ = 0.35 % the worst
of 40 is about 0.0123 LSB of INL and 0.0098 LSB of DNL, as the schematic's 0.0110 LSB and
0.0095 LSB bear out. Meeting 0.0078 LSB at the median needs σ = 0.223 % (INL binds), and at the
90th percentile 0.183 %.

The gate area of a unit is ((g_m/I_D) · A_VT / σ)², A_VT = 5.46 mV·um, at the g_m/I_D of ff,
−40 °C. The same script evaluates the sizing script's device fits for other W/L:

| Source W/L | g_m/I_D (1/V) | Area at 0.35 % (um²) | Area at 0.223 % (um²) | Area at 0.183 % (um²) | Worst V_Dsat (V) | Least margin, lvt switch (mV) | Least margin, native switch (mV) |
|---|---|---|---|---|---|---|---|
| 2.0 | 11.38 | 315 | 778 | 1,158 | 0.232 | 131 | 179 |
| 1.5 | 10.06 | 246 | 608 | 906 | 0.270 | 94 | 142 |
| 1.0 | 8.38 | 171 | 421 | 627 | 0.333 | 30 | 78 |
| 0.7 | 7.07 | 122 | 301 | 447 | 0.401 | −37 | 11 |
| 0.5 | 6.00 | 88 | 217 | 322 | 0.476 | −113 | −65 |

The margin is the switch source less V_Dsat0 + 50 mV + V_Dsat1 at 0.6 V out, least over the
corners, from the sizing fits. For the native switch the source is taken 13 mV under 0.6 V. The
fits are optimistic: at W/L = 2 the simulated unit keeps 96 mV at ss, 125 °C (its source and
cascode margins together) where the fits give 131 mV.

At the sized W/L = 2 the rows need 2.5 times the gate, 778 um² a unit, and the eight groups go
from 2,520 um² to 6,220 um². The array is 9,467 um² as drawn, 63 % of the 15,000 um² area row,
and its gate is only a third of that, but the dummy ring and the drain tracks grow with the
segments, so the array would come to roughly 20,000 um² and the area row would be lost. A W/L
near 1 needs 421 um² a unit for the same σ (54 % of the W/L = 2 figure), at a V_Dsat of 0.33 V.
With the lvt switch that leaves 30 mV by the fits, which the simulation would likely take to
nothing. With a native switch it leaves 78 mV by the fits. So the trade for the layout is a source device near W/L = 1 under
a native switch, about 3,400 um² of unit gate, or the stretch rows left open at the cold corners.
The area row and the INL and DNL rows cannot both be met with the present array's overhead.

## Supply rejection

The `psrr` bench holds code 7 and puts the ripple on the one supply that feeds `avdd`, `dvdd` and
the code inputs. The least is 44.4 dB at ss, 125 °C against the 40 dB row. At tt (47.7 dB) we
split the paths once outside CI, on copies of signoff's run: with the ripple on `avdd` alone the
rejection is 49.7 dB, on `dvdd` and the code alone 61.4 dB, so the analog supply dominates. Its
way in is the bias branch. The copy's drain follows `avdd` (0.99 V/V at 1 MHz) and the mirror's
output sees the whole ripple across it, so both currents follow it through their output
resistance and `vcas` moves by 77 mV/V. The source devices' drains follow `vcas` (64 mV/V on unit
0), and the reference's gate moves by 3.7 mV/V to hold its current. A
transient with 10 mV of 1 MHz ripple on the same copy reads 47.7 dB too (47.71 dB against
47.72 dB), a second simulation of the bench's figure.

## Settling

![Step at ss, −40 °C](subdac-settling.png)

The plot is drawn by `studies/subdac_settling.sh` from the `step` run at ss, −40 °C. The output
does not step at once. The lines arrive over about 0.7 ns, from `t0` first to `t6` last, so the
output moves in a staircase, and it overshoots by about 12 mV before it settles. The 0.2 % band is ±0.28 mV around the final value.

## Crossings

`make crossings` runs `dc`, `rout` and `step` on `studies/subdac_crossings.toml`, at 1.14 V, once
outside CI. The figures below come from the same three `signoff sim` commands run by hand at
23:58 UTC on commit ac7cb17.

| Point | Passives | Unit current (uA) | Supply current (uA) | Source margin (mV) | Cascode margin (mV) | r_out (MΩ) | Settling (ns) |
|---|---|---|---|---|---|---|---|
| tt, 27 °C | typical | 9.996 | 99.7 | 26.5 | 104.0 | 387.2 | 1.36 |
| ss, −40 °C | high R and C | 9.993 | 99.4 | 29.9 | 101.8 | 841.5 | 3.56 |
| ss, −40 °C | low R and C | 9.993 | 99.4 | 29.9 | 101.8 | 841.5 | 3.56 |
| ff, 125 °C | low R and C | 9.998 | 100.7 | 18.7 | 84.4 | 58.5 | 1.12 |
| ff, 125 °C | high R and C | 9.998 | 100.7 | 18.7 | 84.4 | 58.5 | 1.12 |

Every row holds at the crossings. The settling at ss, −40 °C and 1.14 V is the closest, 3.56 ns
against 4 ns. With a 2.0 um driver pull-up it was 4.07 ns there, which is why the pull-up is
2.4 um. The schematic has no resistor or capacitor of the kit, so the passive corners cannot
change it. They will matter once the layout's wiring is extracted.

## Fault: cascode at the kit minimum

`cascode_l_min` sets the cascode to 0.15 um in a copy and rebuilds the sub-DAC netlist
(`make subdac-netlist`). Under it r_out is, at the seven corners from tt to ff, 125 °C in the order
of the table above, 35.2, 68.8, 20.8, 90.4, 25.8, 47.0 and 17.7 MΩ (`signoff sim
signoff/subdac.toml rout` on the patched copy, 23:43 UTC). Row 3 holds, 8.8 times over at
ff, 125 °C.

The reason is the saturated switch. At code 1 the output looks into the switch, the cascode and
the source device in series, r_out ≈ g_m,sw r_o,sw · g_m1 r_o1 · r_o0. At ff, 125 °C the 8 um
cascode's intrinsic gain g_m1 r_o1 falls from 47.7 at L = 1 um to 8.0 at 0.15 um (one operating
point on the kit models at 10 uA and 0.25 V), which alone would cost a factor of 6. The switch
sits above it with a gain of two to four, and the 12.6 um source device keeps r_o0 near 0.5 MΩ,
so the product stays near 18 MΩ. The fault would only fail the row if the switch left saturation
and the cascode lost most of its gain at the same corner.

signoff cannot judge the fault yet, because the row has no layout and fails without the fault
too. It is listed as `subdac:faults:cascode_l_min` with the figure above, and stays listed as a
miss once the layout lets signoff run it.

## CI time

The sub-DAC sign-off (five benches at seven corners, 280 mismatch runs and the fault) took 51 s of
wall time in the `make test` run of 2026-12-22 at 23:54 UTC (commit 2c72ebf), and the new tests (`tests/test_subdac_scripts.py` and the sub-DAC
netlist cases) take about a second each.
