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

RESULTS_SUMMARY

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

MARGIN_CHECK

The output resistance that the script prints at ff, 125 °C and 1.14 V reads 29.2 MΩ for
`native_single` against 28.0 MΩ from the `rout` bench on its schematic, and 84.0 MΩ against
79.3 MΩ for `lvt_series`.

## Candidates on the schematic

CANDIDATE_TABLES

## Yield model

YIELD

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

CHOICE
