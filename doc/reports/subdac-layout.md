# Sub-DAC layout

The sub-DAC is laid out in two steps. The analog core (`subdac_core`) holds the unit array, the
cascodes, the switch pairs, the bias branch and the output routes inside one deep n-well
enclosure, and is signed off on its own with a bench that drives the switch gates from ideal
sources. The block then adds the decoder and driver row on the digital supply. This report covers
the core.

## Floorplan estimate

The estimate was made before the core was drawn, from the cells that the generators built at
commit 2fdbad2 (`make layouts`, bounding boxes read from the GDS with KLayout). The decoder cells are
the kit's `sky130_fd_sc_hd` sizes from its LEF.

| Piece | Built cell | Size (um) | Area (um²) |
|---|---|---|---|
| Unit array as first drawn, in a 1 um p-tap ring | 8 groups of 4 segments of 6.3 um / 12.6 um | 146.0 × 64.8 | 9,467 |
| Unit array compacted, in a 1 um p-tap ring | 1 um dummy rows and columns, drain tracks over the devices | 122.8 × 38.2 | 4,695 |
| Switch pair, bare | 4 um / 0.35 um, two fingers, with half-size dummies | 6.75 × 4.93 | 33 |
| Cascode device, bare | 8 um / 1 um, two fingers | 3.12 × 4.64 | 14 |
| Reference copy, bare | 25.2 um / 12.6 um, four fingers | 52.1 × 6.94 | 362 |
| PMOS mirror device, bare | 16 um / 2 um, four fingers | 9.81 × 4.82 | 47 |
| PMOS 16/2 cell in its n-tap ring | as built for the primitives | 12.4 × 12.3 | 152 |
| Decoder cells | three `inv_4`, `nand3_1`, `nand2_1`, `o21ai_1`, `buf_1`, `o21a_1`, `and2_1`, `and3_1` | 20.7 × 2.72 | 56 |

The compaction halves the array. The gate of the 32 segments is 2,540 um², which is 27 % of the
array as first drawn and 54 % of the compacted one.

Inside the enclosure the rows run from the driver side (top) downwards:

| Row | Contents | Height estimate (um) |
|---|---|---|
| switch row | seven switch pairs, gate rows facing the drivers | 6.0 |
| output buses | `outp` and `outn` on metal 3 between `avss` shields, leaving on the west side | 4.5 |
| cascode row | eight cascodes on one `vcas` bar, each under its switch pair | 6.5 |
| channel | eight drain lines from the array's spines to the cascodes, and `iref` | 5.5 |
| unit array | compacted, in its own p-tap ring on `avss` | 38.2 |
| bias row | reference copy, PMOS mirror in an n-tap ring on `avdd`, bias diode, `vcas` capacitor | 13.5 |

With gaps of about 3 um the rows come to 77 um. The width is set by the array (122.8 um) and a
routing column of about 4 um on the east side for `iref` and `vcas`, which keeps those quiet nodes
away from the outputs on the west side and from the gate lines along the top. The enclosure adds
2.69 um a side with 1 um rings, as the rings report measured, so the core comes to about
132.5 um × 82.6 um, or 10,950 um².

The driver row adds the 4.5 um spacing from the deep n-well's edge and about 10 um of row (one
standard-cell row, the seven drivers and the closed n-tap and p-tap rings) across the core's width,
about 1,920 um². The block is then about 12,900 um² against the 15,000 um² area row, 900 um² above
the 12,000 um² that we aim for. The bias row is the place to look for the rest, because the copy
device alone spans 52 um.

## Array compaction

A dummy only has to give the outer segments the same surroundings on their outer side as an
inner segment sees, so `unit_array` gained three parameters. `dummy_width` narrows the dummy rows
at top and bottom, `dummy_length` shortens the dummy columns at the sides, and each cut-down dummy
keeps the edge that faces the array where a full dummy would have it, which keeps the outer
segments' poly pitch and diffusion spacing. `tracks over` moves the drain tracks from a band above
each row onto metal 2 over the devices, four either side of the source strap, so the row pitch
drops from 10.9 um to 7.7 um (the segment, a tap tooth and its clearances). The defaults draw every
earlier variant unchanged, and the generator tests hold that.

| Array, in its 1 um p-tap ring | Size (um) | Area (um²) | Gate use |
|---|---|---|---|
| as first drawn | 146.0 × 64.8 | 9,467 | 27 % |
| compacted (1 um dummies, tracks over) | 122.8 × 38.2 | 4,695 | 54 % |

Both the sub-DAC's compacted array and a small two-group variant with dummies at the kit minimum
(0.42 um wide, 0.35 um long) are signed off in the primitive configuration. The centroid check
reads (55.76, 19.25) um for all eight groups of the compacted array, which is the hand value in
`tests/test_sized_array.py`.

## The drawn core

![subdac_core as drawn](subdac-core.png)

The picture is drawn by `make pictures` (`doc/draw_layout.py`) from `build/gds/subdac_core.gds`
with the kit's KLayout layer properties.

The core is 10,978 um² as signed off, against the 10,950 um² of the estimate. The first drawing put
the `vcas` capacitor (12 um / 10 um) and the bias diode in the bottom row, which then stood 14 um
tall for one device, and came to 11,771 um². They now sit east of the reference cascode over the
drain lines, with their sources dropping onto the array's ring. The 3,137 um² of gate in the core
is 29 % of it, the array alone 23 %. With the driver row of the estimate the block comes to about
13,000 um², so the 12,000 um² we aim for still needs about 1,000 um² from the block step, where the
empty strip above the capacitor and the bottom right corner beside the mirror are the places to
look.

| Net | Route |
|---|---|
| `q_k`, `qb_k` | metal 2 from each pair's gate bars straight up to the top edge |
| `outp`, `outn` | metal 3 buses under the switch row between three `avss` shields, capped at the east end, out to the west edge; the shields drop onto the `avss` ring where they cross it |
| `com_k` | metal 2 straight down from each pair to its cascode's drain |
| `m_k`, `mref` | each group's drain track in the array's top row runs east past the ring to a metal 3 column, up to a metal 2 line above the array, and west to its cascode's sources |
| `iref` | the reference cascode's drain, the array's gate line and the copy's gate, on a metal 3 column east of the drain columns, out to the east edge on metal 2 |
| `vcas` | the cascodes' joined gate bars, the mirror's output drains, the bias diode and the capacitor, on the easternmost metal 3 column |
| `avss` | the enclosure's and the array's p-tap rings, joined by metal 1 on the west side; the array's source straps by a metal 3 vertical over every column of segments, each strapped to the array's ring at both ends, and by metal 1 from the source spine to the ring at every row |
| `avdd` | the enclosure's n-tap ring and the mirror's n-tap ring, joined by two metal 2 straps across the `avss` ring |

The `outp` and `outn` buses run 76 um from their east cap to the west edge. The gate
lines are on the opposite side of the switch row from the outputs, and `iref` and `vcas` run down
the east side, away from both.

## Figures after extraction

The core is signed off in `signoff/primitives.toml` with wire resistance (`parasitics = "rc"`),
and its bench drives the fourteen gates from ideal sources. The extracted figures come from
`signoff run signoff/primitives.toml` at 05:14 UTC on the layout and benches of commit 2beef12
(SIGNOFF PASS), and the schematic's from `signoff sim signoff/primitives.toml core --schematic` and
`core_mc --schematic --samples 40` at 05:01 UTC on the same benches and schematic.

| Corner | Unit current, schematic (uA) | Unit current, extracted (uA) | r_out at code 1, schematic (MΩ) | extracted (MΩ) | Worst unit σ, schematic (%) | extracted (%) | Unit spread, extracted (%) |
|---|---|---|---|---|---|---|---|
| tt | 9.9975 | 9.9971 to 9.9980 | 176.5 | 173.4 | 0.301 | 0.313 | 0.0042 |
| tt, −40 °C | 9.9959 | 9.9955 to 9.9965 | 491.7 | 488.7 | 0.362 | 0.376 | 0.0050 |
| tt, 125 °C | 9.9989 | 9.9985 to 9.9993 | 52.9 | 50.8 | 0.251 | 0.261 | 0.0036 |
| ss, −40 °C | 9.9952 | 9.9947 to 9.9957 | 739.2 | 732.8 | 0.362 | 0.377 | 0.0049 |
| ss, 125 °C | 9.9976 | 9.9972 to 9.9979 | 54.9 | 51.9 | 0.250 | 0.260 | 0.0035 |
| ff, −40 °C | 9.9967 | 9.9963 to 9.9974 | 272.6 | 266.3 | 0.363 | 0.376 | 0.0051 |
| ff, 125 °C | 10.0002 | 9.9998 to 10.0006 | 48.2 | 47.1 | 0.252 | 0.262 | 0.0037 |

Every core row is met: the unit currents against 9.5 uA to 10.5 uA, r_out against 2 MΩ, each
unit's σ against 0.5 % and the spread against 0.1 %. The schematic's seven units are identical, so
its spread is below 1e-6 %. After extraction the spread is 0.0051 % at most (ff, −40 °C), which is
0.51 nA of a unit, or about 5 uV between segment sources at 1.1 % a millivolt, so the source mesh
leaves a margin of about twenty to the row. The units come in pairs that read alike at every
corner (lines t0 and t1, t2 and t3, t4 and t5), which points to the wiring rather than the solver
as the source of the spread. The σ figures of the schematic and the extracted core are
from different draws, because ngspice hands out the mismatch draws in netlist order, so they agree
in size, not sample by sample.

Each output carries about 31 fF of wiring in the extracted netlist of the same run (20.7 fF and
21.8 fF to `avss`, about 8 fF to other nets, 2.7 fF between `outp` and `outn`), summed from its
capacitors. The whole core has 3,371 fF and 6,343 resistors of wiring. The settling row had room for about 71 fF a side at ss, −40 °C and 1.14 V on the
schematic, so the core's wiring takes close to half of it before the block adds its pins. The
settling row itself is simulated on the whole extracted block in the next step.

The extracted core's 6,343 wire resistors are many for ngspice's default solver. With ngspice's default iteration limits the
first operating point of many mismatch samples fell back to gmin and source stepping, and at
ss, −40 °C one sample failed outright, so the core benches run KLU with 400 iterations and a
1e15 Ω shunt on every node. On a sample that converged without them, they moved the unit deviation in the sixth digit.
r_out is read from the small-signal conductance at thirteen biases from 0.6 V to 0.9 V, because a
5 mV step changes the current by 30 pA, under the solver's current tolerance, and the first
version of the bench read −13 MΩ at ff, −40 °C that way.

## Faults on the core

| Fault | Must fail | Result in the run above |
|---|---|---|
| `dummy_shorted_core` | `lvs:subdac_core` | caught |
| `deep_nwell_missing_core` | `lvs:subdac_core` (avss and vsub shorted) | caught |
| `guard_ring_broken_core` | `make core-layout-check`, which reads the core's GDS alone | caught, "guard ring open" |

## The block's schematic

`xschem/subdac.sch` now places the core as `xcore`, and the `dc` bench probes `xdut.xcore.m0`,
`xdut.xcore.com0` and `xdut.xcore.vcas`. The core's schematic places the compacted array, whose
dummies have the drawn sizes. Against `signoff run signoff/subdac.toml` at 03:58 UTC on commit
2fdbad2 (the flat schematic), the run at 05:03 UTC on commit a7d4b6b moves no figure without
mismatch by more than 0.0011 % (glitch and r_out at ff, −40 °C). The mismatch rows moved by up to
5.8 % of a σ (`unit6_mismatch` at ff, 125 °C: 0.236 % to 0.222 %) and single INL samples by up to 43 %,
because the hierarchy changes the order in which ngspice deals the mismatch draws. On three samples, rerun
from saved decks, a flat netlist in the new device order gave exactly the new values and one in the
old order exactly the old. The worst σ is 0.344 % (ss, −40 °C), and INL and DNL are 0.0106 LSB and
0.0089 LSB at most, still over the 0.0078 LSB stretch rows.
