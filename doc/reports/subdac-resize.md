# Sub-DAC unit resize

The extracted sub-DAC meets every binding row, but its INL and DNL stretch rows miss at the cold
corners: the signed-off unit (25.2 um / 12.6 um, W/L = 2, under a 4 um / 0.35 um lvt switch) has a
mismatch σ of about 0.335 % at −40 °C, and the rows need about 0.21 %. In strong inversion a unit's
σ(ΔI/I) falls with its length alone, so the way to the rows is a longer unit of lower W/L. A lower
W/L raises the source device's V_Dsat, and the headroom for it comes from a native switch
(`nfet_03v3_nvt`), which drops tens of millivolts where the lvt switch drops a quarter of a volt.
This study sizes three such units, runs each on the whole block's schematic, estimates each
floorplan, and chooses. The signed-off block and `sizing/sizes.tcl` stay at today's unit, and the
layout of the chosen unit follows in the next issue.

The chosen unit is 20.8 um / 20 um (W/L 1.04, one device a segment) under a 2 um / 0.9 um native
switch, with a 32 um cascode, a 1 um / 2.2 um bias diode and a 32 um / 2 um mirror. On the block's
schematic it meets the INL and DNL stretch rows over the 40 samples at all seven corners as the
runs read them (0.0069 LSB and 0.0063 LSB at most, against 0.0078 LSB) and every binding row at
the seven corners and the 1.14 V crossings, and its block comes to about 14,100 um² by a floorplan estimate from measured
arrays, under the 15,000 um² row. The two candidates at the 0.209 % design target come to about
15,800 um²; one meets INL and DNL with more margin, and the other misses both at tt as the solver
reads it. The native candidates' schematics at tt and 125 °C carry an operating-point doubt that
this study did not resolve (see "Numerics"). The figures below are the schematic's; the layout
issue measures them after extraction.

## Sizing

`tclsh sizing/sizing.tcl --sigma S --ratio W/L [--series 2] [--switch lvt|nvt|nvt_long] --out FILE`
sizes a candidate. Without arguments the script still writes today's `sizing/sizes.tcl` from its
device fits, as before.

1. The source device's gate area is ((g_m/I_D) · A_VT / σ)², with A_VT = 5.46 mV·um and g_m/I_D
   from an ngspice operating point of the source device at its W/L and 10 uA at ff, −40 °C, the
   corner of highest g_m/I_D (two passes, the second at the length that the first gives). The
   length is rounded up to 0.05 um a device. The models end at L = 20.2 um, so a unit longer than
   20 um must be drawn as two devices in series in every segment (`--series 2`), and the script
   refuses a longer single device, as it refuses a segment narrower than 0.42 um.
2. For every switch (lvt 4 um / 0.35 um, native 2 um / 0.5 um, native 2 um / 0.9 um) and cascode
   width (2 um to 32 um at L = 1 um), one deck per point holds a diode-connected reference and the
   unit with its switch on at 0.6 V out, both swept over the cascode gate. The points are the
   seven corners at 1.2 V and the three 1.14 V crossings (tt, ss −40 °C, ff 125 °C). The switch
   drop therefore comes from the simulation at each point and not from a fit (design review
   finding 30). A twin unit 5 mV higher at its output gives the output resistance, with the off
   switches' leakage in place: the pair's own off switch to the other output at 0.75 V, and the
   six other pairs' off switches from tails 0.15 V higher to this output.
3. Each bias diode (1 um wide, 0.5 um to 4 um long) is fed by a mirror output device, as in the
   block, for each of four PMOS mirrors (16 um to 64 um at L = 2 um). A diode fed from an ideal
   10 uA put the cascode gate 14 mV too high at ss, 125 °C on the lvt candidate, because the mirror
   output near its edge gives less current (design review finding 28).
4. The script takes the narrowest cascode, then the smallest mirror, whose best bias length keeps
   20 mV on the source and the cascode margin, 20 mV of mirror headroom and 4 MΩ (twice the row)
   of output resistance at every point. When both switches size, it takes the one with the larger
   least margin.

The margins are the project's: V_DS0 − (V_Dsat0 + 50 mV) for the source device (for a series pair,
the upper device, which saturates first), V_DS1 − V_Dsat1 for the cascode, and the supply less the
cascode gate less the mirror output's |V_Dsat| for the mirror. The `dc` bench prints the same
three from replicas at the unit's sizes, which `sizing/replicas.tcl` writes beside the netlists,
and the mirror's headroom is now a project row (`unit_margin_mirror`, at least 0 mV).

The three candidates, each written by the script to `sizing/candidates/` (commit f0bcf91 for
the native pair, 4b942a6 for the lvt unit):

| | `native_single` | `native_series` | `lvt_series` |
|---|---|---|---|
| command | `--sigma 0.002255 --ratio 1.04` | `--sigma 0.00209 --ratio 1.05 --series 2` | `--sigma 0.00209 --ratio 1.15 --series 2 --switch lvt` |
| target σ at ff, −40 °C | 0.226 % | 0.209 % | 0.209 % |
| source, a unit (4 segments) | 20.8 / 20.0 | 22.68 / 2 × 10.8 | 24.72 / 2 × 10.75 |
| gate a unit (um²) | 416 | 490 | 531 |
| switch | native 2.0 / 0.9, 2 fingers | native 2.0 / 0.9, 2 fingers | lvt 4.0 / 0.35, 2 fingers |
| cascode | 32 / 1.0, 2 fingers | 32 / 1.0, 2 fingers | 32 / 1.0, 2 fingers |
| bias diode | 1.0 / 2.2 | 1.0 / 2.2 | 1.0 / 2.0 |
| PMOS mirror | 32 / 2.0, 4 fingers | 32 / 2.0, 4 fingers | 16 / 2.0, 4 fingers |
| least stack margin, by the script | 29.7 mV | 23.8 mV | 23.2 mV |
| least mirror headroom, by the script | 71.2 mV | 71.2 mV | 23.6 mV |

Sizes are W / L in um. Today's unit is 25.2 / 12.6 (318 um² of gate) under the lvt switch, with an
8 um cascode, a 1.0 / 1.9 diode and the 16 um mirror.

The first candidate is the unit near W/L = 1 of one 20 um device a segment. At W/L = 1.0 its
segments would be 5.0 um wide, and `unit_array` refuses segments under about 5.2 um because the
eight drain tracks no longer fit over them, so it sits at W/L = 1.04. Its σ target follows from
L = 20 um. The second is the series unit at the 0.209 % target. At W/L = 1.0 (2 × 10.85 um) the
script rejected it with 18.8 mV of least stack margin, against the 20 mV it keeps, and W/L = 1.05
passes. The third is the lightest lvt unit that the script accepts at the target: W/L = 1.1 left
17.3 mV, and 1.15 passes.

Attempts the script turned down, each a run of the script at the commit of the candidates:

| Unit | Switch | Why it was turned down |
|---|---|---|
| W/L 1.04, 20 um | lvt | least stack margin 17.3 mV (cascode 32 um, diode 2.0 um) |
| W/L 1.04, 20 um | native 0.5 um | no cascode and diode keep 4 MΩ at every point |
| W/L 1.0, 2 × 10.85 um | native 0.9 um | least stack margin 18.8 mV |
| W/L 1.0, 2 × 10.85 um | native 0.5 um, lvt | 4 MΩ not kept; 11.3 mV |
| W/L 1.1, 2 × 10.8 um | lvt | least stack margin 17.3 mV |

The native switch at 0.5 um fails on output resistance. With its gate at ground and its source
near 0.55 V it still leaks from its off side at ff, 125 °C, and the leak falls as the output
rises, which reads as a low output resistance. A first `native_series` sized without the off
switches in the stack gave 1.99 MΩ at ff, 125 °C and 1.14 V on the block's schematic, under the
2 MΩ row, and 25.5 MΩ with the switch at 0.9 um. The kit's native model has no bin for a
1.0 um device (ngspice finds no model for it), so 0.9 um is as long as it goes.

The margins that the script prints hold against the `dc` bench on each candidate's whole schematic
at ss, 125 °C, where the cascode margin is least:

| ss, 125 °C | source, script | source, `dc` | cascode, script | cascode, `dc` | mirror, script | mirror, `dc` |
|---|---|---|---|---|---|---|
| `native_single` | 48.4 | 50.7 | 32.8 | 30.1 | 76.6 | 72.4 |
| `native_series` | 42.6 | 44.1 | 32.8 | 31.0 | 76.6 | 73.8 |
| `lvt_series` | 40.1 | 41.2 | 25.3 | 23.9 | 38.6 | 36.2 |

All in mV. The largest difference is 8.9 % (the cascode margin of `native_single`). The block's
bias branch runs from the copy of the reference and its own mirror, where the script's stack takes
an ideal 10 uA reference, and the rest of the difference is of that size.

The output resistance that the script prints at ff, 125 °C and 1.14 V reads 29.2 MΩ for
`native_single` against 28.0 MΩ from the `rout` bench on its schematic, and 84.0 MΩ against
79.3 MΩ for `lvt_series`.

## Candidates on the schematic

Each candidate's schematic netlist was exported with `PANTILE_SIZES=sizing/candidates/NAME.tcl
PANTILE_NETLIST=build/candidates/NAME/netlist tclsh xschem/export.tcl subdac`, and its replicas with
`sizing/replicas.tcl` under the same settings. The runs, all on 2026-12-24 outside CI:

- `signoff sim signoff/subdac.toml rout step psrr glitch step_stage --schematic -D
  netlist=build/candidates/NAME/netlist` at the seven corners, from 03:52 UTC (the native pair, at
  commit e591b9f) and 04:03 UTC (`lvt_series`, at 4b942a6);
- the same command with `dc mc` and the 40 fixed samples, at commit e40495d, from 04:38 UTC
  (`native_series` one corner at a time);
- `signoff sim studies/subdac_crossings.toml dc psrr rout step glitch step_stage -D netlist=...`
  for the 1.14 V crossings, and `psrr rout dc --corner ss_hot` and `--corner ff_hot` with
  `--at vdd=1.14` on `signoff/subdac.toml` for 125 °C at 1.14 V, from 04:08 to 04:25 UTC.

Today's unit is given beside them from `signoff run signoff/subdac.toml` on the schematic as the
schematic report gives it, and from `signoff sim ... dc --schematic` and `psrr --at vdd=1.14` of
04:50 UTC for the rows that it does not give.

Worst over the seven corners at 1.2 V, and the corner:

| Row | Limit | today | `native_single` | `native_series` | `lvt_series` |
|---|---|---|---|---|---|
| unit current (uA) | 9.5 to 10.5 | 9.995 ss −40 | 9.989 tt 125 | 9.989 tt 125 | 9.997 ss −40 |
| worst unit σ (%) | ≤ 0.5 | 0.338 ss −40 | 0.258 tt −40 | 0.429 tt | 0.230 tt −40 |
| INL (LSB) | ≤ 0.0078, stretch | 0.0110 ff −40 | 0.0069 ss −40 | 0.0111 tt | 0.0056 tt −40 |
| DNL (LSB) | ≤ 0.0078, stretch | 0.0095 ff −40 | 0.0063 ss −40 | 0.0113 tt | 0.0053 tt −40 |
| yield model: all 40 under both rows, at the units' mean σ at −40 °C | | 0.2 % at 0.307 % | 61 % at 0.212 % | 83 % at 0.192 % | 85 % at 0.190 % |
| r_out (MΩ) | ≥ 2 | 48.3 ff 125 | 18.5 ss 125 | 28.7 ss 125 | 58.0 ss 125 |
| settling (ns) | ≤ 4 | 2.19 ss −40 | 1.72 ss 125 | 1.72 ss 125 | 2.98 ss −40 |
| PSRR (dB) | ≥ 40 | 44.4 ss 125 | 51.3 ss −40 | 54.5 ss 125 | 45.8 ss 125 |
| supply current (uA) | ≤ 120 | 101.5 ff 125 | 101.6 ff 125 | 101.4 ff 125 | 101.2 ff 125 |
| glitch (pV·s) | ≤ 5, stretch | 1.16 ss −40 | 0.052 tt 125 | 0.052 tt 125 | 1.54 ss −40 |
| stage settling (ns) | ≤ 22 | 19.5 ss −40 | 19.6 ss −40 | 19.6 ss −40 | 19.7 ss −40 |
| unit spread, no mismatch (%) | ≤ 0.1, project | 0.000005 | 0.185 tt 125 | 0.160 tt 125 | 0.001 tt |
| source margin (mV) | ≥ 0, project | 21.9 ff −40 | 37.5 ff 125 | 30.2 ff 125 | 33.0 ff 125 |
| cascode margin (mV) | ≥ 0, project | 58.9 ss 125 | 30.1 ss 125 | 31.0 ss 125 | 23.9 ss 125 |
| mirror headroom (mV) | ≥ 0, project | 41.9 ss 125 | 72.4 ss 125 | 73.8 ss 125 | 36.2 ss 125 |

At 125 °C, at the 1.14 V crossings, and the figures that the rows do not hold:

| Figure | today | `native_single` | `native_series` | `lvt_series` |
|---|---|---|---|---|
| PSRR at ss, 125 °C, 1.2 V / 1.14 V (dB) | 44.4 / 39.4 | 52.6 / 46.9 | 54.5 / 48.8 | 45.8 / 40.5 |
| PSRR at ff, 125 °C, 1.2 V / 1.14 V (dB) | 47.4 / 42.7 | 56.1 / 51.2 | 57.8 / 52.9 | 50.3 / 45.3 |
| r_out at ss and ff, 125 °C, 1.14 V (MΩ) | | 18.5 / 28.0 | 28.1 / 41.3 | 52.9 / 79.3 |
| settling at ss, −40 °C, 1.2 V (ns) | 2.19 | 1.65 | 1.65 | 2.98 |
| settling at ss, −40 °C, 1.14 V, both passive settings (ns) | 3.56 | 2.23 | 2.13 | 4.29, over the row |
| least source / cascode / mirror margin at the crossings (mV) | | 32.9 / 62.8 / 66.5 | 25.8 / 64.0 / 68.4 | 24.7 / 46.8 / 21.2 |
| source device drain capacitance, a unit, at ss, −40 °C (fF) | 198.7 | 166.6 | 122.4 | 140.7 |
| off switch leakage at ff, 125 °C, outn at 0.9 V (nA) | 0.0027 | 0.0078 | 0.0049 | 0.0027 |
| supply current saved by a 1:4 copy (uA) | | about 14.5 | about 14.5 | about 14 |

Today's PSRR at ss and ff, 125 °C and 1.14 V is new here: 39.4 dB misses the 40 dB row at a point
that no configuration runs, because the crossings take ss at −40 °C. The resize fixes it with the
larger mirror of the native candidates.

The native switch sits in triode with its gate at the full 1.2 V, 29 mV to 61 mV across it at
0.6 V out by the script's sweep. The switch's own saturation row of the unit slice therefore does
not apply to the native candidates. It belongs to the lvt switch, which saturates and cascodes the
unit, and the output resistance of the native candidates is the cascode's alone, 18.5 MΩ at
least, against the lvt candidate's 58.0 MΩ.
The off switch leaks picoamps on the schematic, which carries no drain junctions, and the
extracted block will add them. The source device's drain capacitance, the channel and overlap part
and the junction that the replica takes from the array (0.29 um a drain), is what the cascode's
source sees, and it sets the settling tail. The native candidates settle faster than today's unit,
and the lvt candidate misses the row at ss, −40 °C and 1.14 V.

The drain capacitance is the model's own (`cdd` plus the drain junction). An ngspice run of the
replica alone at tt, 0.35 V on the drain, read 101.7 fF from the model's figures and 108.3 fF from
the drain admittance at 1 MHz (a second simulation within 7 %).

### Numerics

The first `mc` runs of the native candidates went straight to gmin stepping, as the benches do.
At some codes they ended on operating points that the direct attempt does not reach: in one sample
at tt, unit 5 read +0.85 % where the direct attempt gives +0.13 %, and the unit weights of one
sample no longer followed the same sample at the other corners. The `dc` bench at ss, −40 °C with
gmin steps of 30 moved 0.12 uA between units 3 and 4 with no mismatch at all. Every `mc` and `dc`
figure of the candidates above therefore comes from the benches with the direct attempt first
(commit e40495d). The sign-off of today's extracted block keeps gmin stepping from the start,
because the direct attempt made its `mc` runs too slow for CI (the layout report, "Operating
points"), so the benches must be settled before the resized block is signed off.

Three points stay open. `native_series` reads 0.0111 LSB of INL and 0.0113 LSB of DNL at tt, with
11 of its 39 samples over the rows and a worst unit σ of 0.429 %, against 0.0056 LSB, 0.0054 LSB and
0.235 % at most at the other six corners. Its weights at tt do not follow the same samples at the
neighbouring corners, and one tt sample found no operating point, so we take the tt figures as a
doubt about the solution rather than a result, and give them as read. At tt, 125 °C the `dc` bench
reads the native candidates' unit spread with no
mismatch as 0.185 % and 0.160 %, over the 0.1 % project row, because codes 3 and 4 move by 11 nA to
18 nA. A single operating point at each code gives the same, and at a relative tolerance of 1e-7 it
reads 0.110 %, so the figure follows the solver's tolerance and is not yet understood; it does not
appear at any other corner or on the lvt candidate, whose weights at the three cold corners agree
within 0.006 % sample by sample. The native candidates' weights at the three 125 °C corners disagree
by up to 0.66 % in a sample, so their 125 °C `mc` figures carry the same doubt; at the three cold
corners, where INL and DNL are largest, they agree within 0.007 % (`native_single`) and 0.08 %
(`native_series`). One `mc` run of `lvt_series` (tt, sample 22) found no operating
point, so signoff reports its mismatch, INL and DNL rows at tt as not measured; the table gives the
other 39.

## Yield model

`tclsh studies/inl_yield.tcl --sigma S` draws seven iid unit weights of relative σ S, 200,000
times with seed 1, and puts each set through the `mc` bench's own arithmetic (the mean unit as the
LSB, INL against the end-point line, DNL of each unit). It prints the chance that one sample meets
both rows, that chance to the 40th power (all 40 samples of a corner), the same from 5,000 drawn
sets of 40, and the median and 90th percentile of the worst of 40. `--target-yield Y` finds the
σ at which one sample meets both rows with probability Y. `tests/test_inl_yield.tcl` holds it to
hand values and runs the bench's `inl_dnl.ctl` under ngspice on five fixed samples.

| σ (%) | one sample | all 40 | all 40, drawn | median worst INL of 40 (LSB) | 90th percentile (LSB) | median worst DNL (LSB) |
|---|---|---|---|---|---|---|
| 0.190 | 99.59 % | 84.9 % | 85.0 % | 0.00668 | 0.00810 | 0.00533 |
| 0.209 | 98.93 % | 65.0 % | 65.2 % | 0.00735 | 0.00890 | 0.00586 |
| 0.212 | 98.78 % | 61.3 % | 61.6 % | 0.00745 | 0.00903 | 0.00595 |
| 0.2255 | 97.96 % | 43.8 % | 44.3 % | 0.00793 | 0.00961 | 0.00632 |
| 0.335 | 79.42 % | 0.01 % | 0 % | 0.01178 | 0.01428 | 0.00940 |

At 0.209 % one sample meets both rows with 98.93 % probability, not quite the 99 % of the design
target; 99 % needs 0.208 % (`--target-yield 0.99`, 0.2077 % with seed 1 and 0.2072 % to 0.2084 %
over seeds 2 to 5). INL binds throughout. The fixed 40 samples are one draw of such a set, so even a
unit at the target meets both rows at a corner with about two chances in three.

The model against the `mc` bench at one point: `lvt_series` at tt, −40 °C has a σ of 0.190 %
averaged over its seven units. The model puts the median worst INL of 40 at 0.00668 LSB and the
worst DNL at 0.00533 LSB; the 40 samples give 0.0056 LSB and 0.0053 LSB. The DNL agrees within 1 %,
and the INL of these 40 draws sits 16 % under the model's median, inside its spread.

## Floorplan estimates

The arrays, cores and blocks below were built by `make layouts`'s Magic run with
`PANTILE_SIZES` naming each candidate and `PANTILE_GDS` its own folder, outside CI, at the
candidates' commits, and measured from the GDS with `studies/cell_sizes.py`. The folded arrays come
from `studies/folded_array.tcl`, which draws the same compacted array as four columns and eight
rows (each group twice in the upper half and mirrored through the centre in the lower half).

| | today | `native_single` | `native_series` | `lvt_series` |
|---|---|---|---|---|
| array as drawn today, 8 × 4, in its ring (um) | 122.8 × 38.2 | 182.0 × 33.8 | 199.7 × 35.7 | 198.9 × 37.7 |
| area (um²) | 4,695 | 6,157 | 7,131 | 7,508 |
| folded array, 4 × 8, in its ring (um) | | 97.7 × 60.2 | 107.9 × 64.0 | 107.5 × 68.1 |
| area (um²) | | 5,885 | 6,901 | 7,314 |
| core as today's generator draws it (um) | 139.1 × 79.0 | 198.3 × 84.5 | 216.0 × 86.8 | 215.2 × 90.4 |
| area (um²) | 10,978 | 16,742 | 18,745 | 19,439 |
| block as today's generator draws it (um²) | 13,461 | stops | stops | 23,144 |

Today's generators cannot place the native blocks: the decoder row stops with "the driver of
line 2 sits too far east, over the qb line of pair 3", because the 0.9 um native pairs and the
wider cascodes change the pair pitch. The core generator also draws the copy as one device, so a
series candidate's core would fail lvs. Both are for the layout issue.

Drawn as today, every candidate loses the area row: the eight columns of long segments make the
core 198 um to 216 um wide, and everything above the array spans that width. The estimate
therefore takes the folded array and three more changes that the next layout makes:

- The array folded to four columns, as measured above. The core's width is then the array's
  plus the 16.2 um east column and enclosure that every drawn core has.
- The 32 um cascodes drawn as four fingers of 8 um, so that the cascode row keeps today's height.
  With two fingers of 16 um, the rows other than the array grew from 40.7 um (today) to 50.6 um
  to 52.9 um in the drawn candidate cores.
- The copy as one segment sinking a quarter of the current (a 1:4 copy with a quarter-size
  mirror). The full copy is the whole unit in one device, 82 um to 90 um long, which would set
  the bias row's width. The row then holds the copy (about 21 um), the mirror in its ring, the
  diode and the `vcas` capacitor. The 32 um mirror's ring is taken as 4 um taller than today's.

The core is then the folded array's width plus 16.2 um, by today's 40.7 um of other rows (plus
4 um for the 32 um mirror) plus the folded array's height. The block adds what today's block
adds to its core: 3.4 um of width and 15.6 um of height for the decoder row, its spacing from the
deep n-well and the outer ring (1,039 um² of row, 396 um² of spacing and 1,048 um² of ring in
today's block).

| | `native_single` | `native_series` | `lvt_series` |
|---|---|---|---|
| core (um) | 113.9 × 105.0 | 124.1 × 108.7 | 123.7 × 108.8 |
| core (um²) | 11,957 | 13,488 | 13,454 |
| block (um) | 117.3 × 120.5 | 127.5 × 124.3 | 127.1 × 124.3 |
| block (um²) | 14,137 | 15,838 | 15,799 |

Only `native_single` fits under the 15,000 um² row by this estimate, with 863 um² (6 %) to
spare, and it is 2,137 um² over the 12,000 um² that we aim for. The estimate carries the outer
ring and its spacing as today's block has them. The decoder row stays 110.7 um wide, which fits
under each of these cores.

The 1:4 copy was run at each candidate's sizes with `tclsh studies/quarter_bias.tcl
sizing/candidates/NAME.tcl`, which compares the full branch with one whose copy and mirror are a
quarter size and whose diode is four times as long. For `native_single`:

| Point | `vcas` full (V) | `vcas` quarter (V) | diode current full (uA) | quarter (uA) | mirror headroom full (mV) | quarter (mV) |
|---|---|---|---|---|---|---|
| tt | 0.8852 | 0.8828 | 9.634 | 2.410 | 155.2 | 157.6 |
| tt, −40 °C | 0.8696 | 0.8569 | 9.491 | 2.377 | 197.7 | 210.3 |
| tt, 125 °C | 0.9030 | 0.9150 | 9.750 | 2.428 | 102.0 | 90.0 |
| ss, −40 °C | 0.9002 | 0.8853 | 9.310 | 2.327 | 175.1 | 190.2 |
| ss, 125 °C | 0.9361 | 0.9470 | 9.548 | 2.370 | 77.2 | 66.6 |
| ff, −40 °C | 0.8395 | 0.8290 | 9.655 | 2.424 | 218.9 | 229.1 |
| ff, 125 °C | 0.8707 | 0.8839 | 9.947 | 2.483 | 125.1 | 111.7 |
| tt, 1.14 V | 0.8814 | 0.8789 | 9.466 | 2.369 | 99.2 | 101.7 |
| ss, −40 °C, 1.14 V | 0.8968 | 0.8821 | 9.139 | 2.288 | 118.8 | 133.6 |
| ff, 125 °C, 1.14 V | 0.8655 | 0.8776 | 9.753 | 2.428 | 70.4 | 58.1 |

The quarter branch carries 2.3 uA to 2.5 uA a leg against 9.1 uA to 9.9 uA, so the block draws
about 14.5 uA less. Its diode sits up to 13 mV higher at 125 °C and 15 mV lower at −40 °C, which
moves the cascode margin at ss, 125 °C (30 mV on the schematic) by as much, so the diode's length
must be sized again for the quarter branch before the layout takes it. The mirror's headroom
stays above 58 mV at every point.

## Choice

`native_single` is chosen. It meets INL and DNL over the 40 samples at all seven corners on the
schematic as the runs read them (0.0069 LSB and 0.0063 LSB at most, at ss, −40 °C, against
0.0078 LSB), with the worst at the cold corners, whose figures hold sample by sample across the
three. It keeps every binding row at the seven corners and at the 1.14 V crossings, and it is the
only candidate whose block fits under 15,000 um² by the estimate (14,137 um²). `lvt_series` meets
INL and DNL with more margin (0.0056 LSB and 0.0053 LSB), but its block comes to about
15,800 um² and it misses settling at ss, −40 °C and 1.14 V (4.29 ns). `native_series` reads the
same 0.0056 LSB at the cold corners, but misses both rows at tt as read, and its block also comes to
about 15,800 um².

Its worst-of-40 INL has 0.0009 LSB of margin, and the yield model at its measured σ (0.212 %
averaged over the units at −40 °C) gives all 40 samples of a corner under the rows with 61 %
probability: the fixed samples are kind to it, and a unit at 0.209 % would do better by 4 points
of probability, not by much. The layout adds wiring resistance in the sources and drain lines,
which the extracted block's INL figures will carry.

The chosen sizes, written by the script with `tclsh sizing/sizing.tcl --sigma 0.002255 --ratio 1.04
--out sizing/sizes_resize.tcl`, stand beside `sizing/sizes.tcl`, which stays at today's unit until
the layout issue adopts them. Before that, the layout issue must:

- fold the array to four columns, draw the 32 um cascodes as four fingers and the copy as a 1:4
  copy with a quarter-size mirror, sizing the diode again for the quarter branch;
- let the decoder row place drivers over the 0.9 um native pairs;
- trace the unit spread of the native schematics at tt, 125 °C, which the extracted block will
  show or not;
- sign off a unit slice at these sizes (native switch pair, cascode, source device and their
  rings) in the primitive configuration, to show that the row pitch of the estimate can be drawn
  with the thick-oxide switch's well and implant spacings to the thin-oxide cascode row. This study
  did not build it.
