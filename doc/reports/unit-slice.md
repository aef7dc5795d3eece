# Unit slice

The unit slice is the smallest piece of the sub-DAC that shows how its current path behaves. It
holds the reference unit with its cascode bias branch, one unit, and that unit's switch pair with
the dummies. The reference and the unit are the sized `current_cell` (25.2 um / 12.6 um source in
four fingers under an 8 um / 1 um lvt cascode). The bench feeds 10 uA into the reference. The
1 um / 1.9 um bias device that sets the cascode gate takes its current through an NMOS copy of the
reference and a PMOS mirror, as in the sub-DAC. With `q` at the supply it steers the unit
to `outp`, and `outn` is held at 0.75 V.

We ran the slice with two switch pairs:

| Switch | Device | W / L | Fingers | Dummy |
|---|---|---|---|---|
| lvt | `nfet_01v8_lvt` | 4 um / 0.35 um | 2 | 2 um, one finger |
| native | `nfet_03v3_nvt` | 2 um / 0.5 um | 2 | 1 um, one finger |

The decks are `benches/primitives/slice_lvt.sp` and `slice_nvt.sp`. Both print the figures below.
The margins are read from replica devices biased at the voltages of the slice, because signoff
renumbers the devices of an extracted netlist.

| Figure | Meaning |
|---|---|
| `unit_current_ua` | current into `outp`, both outputs at 0.75 V |
| `rout_mohm` | least of 1 / (dI/dV) at `outp`, swept from 0.6 V to 0.9 V with `outn` at 0.75 V |
| `margin_source_mv` | source device V_DS − (V_Dsat + 50 mV), `outp` at 0.6 V |
| `margin_cascode_mv` | cascode V_DS − V_Dsat, `outp` at 0.6 V |
| `margin_switch_mv` | switch V_DS − V_Dsat, `outp` at 0.6 V |
| `off_leak_na` | current into `outn` through the off switch, `outp` at 0.6 V and `outn` at 0.9 V |

The off-leakage point puts the shared source as low as the range allows and the off switch's
drain at its highest, which is where it leaks most.

## Seven corners

These figures come from the primitive sign-off in the `make test` run of 22 December 2026 at
20:25 UTC (`signoff run signoff/primitives.toml`, extracted netlists, 1.2 V), when the bias device
was fed by an ideal 10 uA source. With the copy and mirror the lvt slice's least source margin is
22.3 mV and its least r_out 48.2 MΩ. The sub-DAC schematic report gives those figures, and
`sizing/slice.csv` holds them. The slice rows are stretch
rows, so they are printed and gate nothing.

Lvt switch:

| Corner | Unit current (uA) | r_out (MΩ) | Source margin (mV) | Cascode margin (mV) | Switch margin (mV) | Switch source (V) | Off leakage (nA) |
|---|---|---|---|---|---|---|---|
| tt | 9.998 | 186.6 | 36.4 | 141.4 | −9.0 | 0.510 | 0.004 |
| tt, −40 °C | 9.996 | 524.8 | 31.8 | 177.1 | 41.4 | 0.483 | 0.004 |
| tt, 125 °C | 9.999 | 54.1 | 38.4 | 77.5 | −72.5 | 0.530 | 0.198 |
| ss, −40 °C | 9.996 | 812.3 | 40.6 | 140.8 | 65.5 | 0.457 | 0.004 |
| ss, 125 °C | 9.998 | 52.9 | 49.3 | 45.2 | −50.8 | 0.513 | 0.198 |
| ff, −40 °C | 9.997 | 275.0 | 23.7 | 211.4 | 17.9 | 0.507 | 0.004 |
| ff, 125 °C | 10.000 | 48.9 | 28.2 | 105.4 | −93.3 | 0.544 | 0.198 |

Native switch:

| Corner | Unit current (uA) | r_out (MΩ) | Source margin (mV) | Cascode margin (mV) | Switch margin (mV) | Switch source (V) | Off leakage (nA) |
|---|---|---|---|---|---|---|---|
| tt | 10.002 | 47.5 | 37.5 | 215.7 | −369.7 | 0.584 | 0.009 |
| tt, −40 °C | 10.002 | 42.2 | 33.2 | 282.0 | −283.2 | 0.588 | 0.004 |
| tt, 125 °C | 10.002 | 18.1 | 39.5 | 126.1 | −482.5 | 0.579 | 1.876 |
| ss, −40 °C | 10.001 | 48.9 | 42.3 | 269.1 | −279.3 | 0.586 | 0.004 |
| ss, 125 °C | 10.002 | 30.8 | 51.2 | 107.6 | −473.4 | 0.576 | 0.523 |
| ff, −40 °C | 10.003 | 36.2 | 24.8 | 293.6 | −285.1 | 0.590 | 0.004 |
| ff, 125 °C | 10.003 | 7.4 | 28.9 | 142.9 | −489.2 | 0.582 | 6.995 |

The lvt switch is saturated at the cold corners only. At 125 °C and at tt its source sits
0.51 V to 0.54 V above ground, so with `outp` at 0.6 V it has less than its V_Dsat across it.
It still adds some gain there, and the slice keeps at least 48.9 MΩ. The native switch is linear
at every corner by design (it drops under 25 mV), so the shared source follows `outp` and the
source and cascode get 46 mV to 129 mV more between them than under the lvt switch. Its output resistance is that of the
current cell alone, 7.4 MΩ at ff, 125 °C.

The native switch's off leakage is greatest at ff, 125 °C with 7.0 nA. That is 0.07 % of a unit,
and 1.4 % of the 0.5 uA half-width of the unit-current row, so it does not threaten that row.
The plan quotes 69 nA for a native switch whose source sits at 0.45 V. In the slice the shared
source never falls that low, because the on switch is linear and holds it within 25 mV of
`outp`, which gives the off switch a V_GS of about −0.58 V.

## Low supply and crossings

With the supply at 1.14 V (`signoff sim signoff/primitives.toml slice_lvt --at vdd=1.14`, and the
same for `slice_nvt`, run at 20:26 UTC) the lvt slice keeps its least cascode margin at
ss, 125 °C, where it falls to 5.2 mV, and its least r_out of 55.5 MΩ there. The native slice keeps
106.2 mV and 7.2 MΩ (at ff, 125 °C). The two lvt figures are now stretch rows of the primitive
sign-off at 1.14 V.

The crossings ran once outside CI with `make crossings` at 20:28 UTC, which calls `signoff sim`
on `studies/slice_crossings.toml` for both decks on the extracted netlists. Every point is at
1.14 V.

| Point | Passives | Lvt r_out (MΩ) | Lvt cascode margin (mV) | Lvt switch source (V) | Native r_out (MΩ) | Native cascode margin (mV) |
|---|---|---|---|---|---|---|
| tt, 27 °C | typical | 416.7 | 94.8 | 0.463 | 47.5 | 214.7 |
| ss, −40 °C | high R and C | 909.9 | 90.1 | 0.406 | 49.1 | 267.9 |
| ss, −40 °C | low R and C | 909.9 | 90.1 | 0.406 | 49.1 | 267.9 |
| ff, 125 °C | low R and C | 60.4 | 76.8 | 0.515 | 7.2 | 142.2 |
| ff, 125 °C | high R and C | 60.4 | 76.8 | 0.515 | 7.2 | 142.2 |

Both slices hold every figure at the crossings except the switch margin, which neither holds
at the hot corners. The passives change nothing here. The slice cells are extracted with
capacitance only, and a DC bench does not see capacitance, so the passive corner only matters
for the sub-DAC's `step` bench. At ss, −40 °C and 1.14 V the lvt switch source is 0.406 V, which
is close to the plan's estimate of 0.36 V for a 2 um switch. Nothing missed a figure, so no
sizing was changed. The sub-DAC's `dc`, `rout` and `step` at the crossings are still open.

## Switch choice

We keep the lvt switch. `tclsh sizing/sizing.tcl` makes the choice from `sizing/slice.csv`, the
slice figures of the last primitive sign-off (written by `make slice-figures`). A switch is a
candidate if its slice holds the unit current within 9.5 uA to 10.5 uA, r_out of at least
4 MΩ, source and cascode margins of at least zero, and an off leakage of at most 500 nA at every
corner. Among the candidates the script takes the one with the greatest least r_out, and it
writes that switch into `sizing/sizes.tcl`. Both switches are candidates at 1.2 V, and the lvt
switch wins with 48.9 MΩ against 7.4 MΩ in the figures above, and with 48.2 MΩ against 7.3 MΩ
now that the slice takes the sub-DAC's bias branch.

The switch margin is not a condition, because neither switch holds it with `outp` at 0.6 V
at the hot corners. A wider or shorter lvt switch would lift its source and take headroom from
the cascode, whose margin is only 45.2 mV at ss, 125 °C.

The cost of the lvt choice is the cascode margin at low supply, 5.2 mV at ss, 125 °C and 1.14 V.
If the sub-DAC's mismatch runs push it under zero, the native switch is the alternative. It
keeps over 100 mV there and loses a factor of 6.6 in least r_out at 1.2 V, which still leaves 7.2 MΩ against the
2 MΩ row of the sub-DAC.

## Cascode at the kit minimum

The `cascode_l_min` fault sets the cascode L to the kit minimum, 0.15 um for `nfet_01v8_lvt`.
Our generator refuses an lvt device under 0.35 um, so this study patches the L in the text of the
schematic netlists and of the cascode replica. It uses `benches/primitives/run_slice.py`, which
runs a slice deck on the schematic netlists at the seven corners with the kit's combined models.
The command was `python3 benches/primitives/run_slice.py benches/primitives/slice_lvt.sp
--cascode-l 0.15 --out build/study/slice_lvt_lmin`, with the same for the native deck and the
same two runs without `--cascode-l`, all at 20:26 UTC.

| Corner | Lvt r_out, L = 1 um (MΩ) | Lvt r_out, L = 0.15 um (MΩ) | Native r_out, L = 1 um (MΩ) | Native r_out, L = 0.15 um (MΩ) |
|---|---|---|---|---|
| tt | 207.1 | 41.8 | 54.5 | 9.4 |
| tt, −40 °C | 639.4 | 88.6 | 50.9 | 6.6 |
| tt, 125 °C | 53.7 | 22.9 | 18.0 | 9.1 |
| ss, −40 °C | 942.8 | 118.4 | 50.3 | 5.4 |
| ss, 125 °C | 56.0 | 32.1 | 30.5 | 11.9 |
| ff, −40 °C | 356.8 | 56.0 | 45.2 | 7.0 |
| ff, 125 °C | 51.3 | 17.6 | 7.6 | 5.1 |

The least output resistance with the cascode at 0.15 um is 17.6 MΩ with the lvt switch and
5.1 MΩ with the native switch, both at ff, 125 °C. Neither falls under 2 MΩ at any corner, so the
sub-DAC's `rout` row would not catch the `cascode_l_min` fault on the slice. At code 1 the sub-DAC
has one unit on `outp` and six off switches beside it, which add only their leakage, so we expect
its figure to be close to the slice's and the fault to stay uncaught there too. The short cascode
also takes headroom from the source device, whose margin falls to −0.8 mV at ss, −40 °C under the
lvt switch. The `[[fault]]` entry comes with the sub-DAC's
`rout` bench. It will be listed as a miss with its figure, and the design is not changed to
expose it. The patch will also have to lower the generator's 0.35 um floor for lvt devices.

The L = 1 um columns are the same slice on the schematic netlists. Against the extracted run
above they agree within 11 % in r_out at tt (207.1 against 186.6 MΩ) and within 5 % at
ff, 125 °C (51.3 against 48.9 MΩ), and the source and cascode margins agree within 8 mV. At
the cold corners, where r_out is several hundred MΩ, the schematic gives up to 30 % more (356.8
against 275.0 MΩ at ff, −40 °C).

## Sign-off time

The whole primitive sign-off took 12 s of wall time on this 8-core machine in the `make test` run
named above, and the whole `make test` took 20 s. The sign-off covers drc, lvs and pex on eleven
wrapped variants, the `cell` bench and both slice benches at seven corners and at 1.14 V, and the
`dummy_shorted` fault.
