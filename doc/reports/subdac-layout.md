# Sub-DAC layout

The sub-DAC is laid out in two steps. The analog core (`subdac_core`) holds the unit array, the
cascodes, the switch pairs, the bias branch and the output routes inside one deep n-well
enclosure, and is signed off on its own with a bench that drives the switch gates from ideal
sources. The block then adds the decoder and driver row on the digital supply. This report covers
the core first and then the block.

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

## The block

![The sub-DAC block as built by make layouts](subdac.png)

`blocks/subdac/subdac.tcl` draws `subdac`: the core, and above it one row on `dvdd` and `dvss`
that holds the decoder's kit cells and the seven switch drivers. Each driver sits over its switch
pair. On lines 0 to 2 it is placed mirrored, so that its `qb` is on the west side as on the pair,
`q` runs down to the pair's `q` pin and `qb` jogs on metal 2. Lines 3 to 6 come inverted from the
decoder (`tb3` to `tb6`), and their drivers are placed as drawn, which puts the driver's `qb` strip
over the pair's `q` pin and its `q` where the jog starts. The decoder gate of each line sits west of
its driver, with a kit tap cell against it. Line 2 also has a `nand2_2` of `b1` and `b0` against its
gate, joined to it on metal 1. A gate wider than the room beside its driver pushes that driver and
the ones east of it east (lines 1 to 6 by 0.43 um to 4.02 um), and both gate lines of a pushed driver
jog, `qb` 0.8 um above `q`, so that they never cross. The generator stops if a driver would come
down over the next pair's `qb` line. The three `inv_16` bit inverters, with a second one in parallel
on `b2n`, sit at the east end of the row between kit tap cells, one after every second inverter.
The bits run on three metal 3 tracks over the row (`b2`, `b1`, `b0`), and their complements on
metal 4 one track further up, each pin reached on metal 2 from its track. A gate's output leaves on
metal 1 into the gap beside its driver and climbs over the driver's west strip onto its `t`. The
row's base is set by the 4.5 um spacing of the decoder's n-well from the deep n-well, measured from
the band of the row's n-tap ring. Each kit cell reaches the row's `dvdd` rail, which runs along the
drivers' top, through a 0.5 um metal 1 strap at each end.

The row is tied by an n-tap ring on `dvdd` whose well band meets the row's n-well along the top
and at both ends, inside the outer p-tap ring on `dvss` that surrounds the whole block. The first
block drawn that way failed the kit's latch-up rule LU.2 in Magic's full rules at 103 places,
because the kit's p-tap reach stops at n-well and cannot cross the ring's band, so the NMOS of the
row had no p-tap within reach. The kit tap cells fix that, eight of them, and the layout check
reads their taps as ties (design review finding 23). The `dvss` rail reaches the outer ring's
top on metal 2 at both ends of the row, and the core's substrate ring joins the outer ring on
metal 1 at both sides.

| Part | Size (um) | Area (um²) | Share |
|---|---|---|---|
| Analog core in its deep n-well, with its substrate ring | 139.05 × 78.95 | 10,978 | 81.6 % |
| Row in its n-tap ring (seven drivers of 4.63 × 7.28 um, 22 kit cells 65.3 um wide in all) | 110.69 × 9.39 | 1,039 | 7.7 % |
| Space between the core and the row's ring | 139.05 × 2.85 | 396 | 2.9 % |
| Outer p-tap ring on `dvss` and its spacing | | 1,048 | 7.8 % |
| Block | 142.44 × 94.50 | 13,461 | |

The block is 13,461 um² against the 15,000 um² stretch row. It was 14,192 um² before the settling
work below, when three `inv_8` bit inverters at the west end made the row reach 12 um west of the
core. With the inverters east of the drivers the row ends inside the core's width, so the taller row
(the drivers grew from 4.72 um to 7.28 um) costs less than the west overhang did. The 12,000 um² that
we aim for would need the outer ring's spacing and the space above the core, which the unit resize
takes up.

## Switch driver

`pantile::switch_driver` draws the driver of `xschem/switch_driver.sch` from the `driver_*` sizes:
the `q` inverter, the input inverter, the pass gate and the `qb` inverter from west to east, each
device one finger at 0.15 um, NMOS along the `dvss` rail and PMOS under the `dvdd` rail in one
n-well that starts where the kit cells' does (1.305 um). The output stage is a 4.8 um PMOS over a
0.58 um NMOS, twice the 2.4 um pull-up of the first driver and the widest single-finger NMOS whose
n-well spacing still lets the well start at the kit cells' 1.305 um (a 0.84 um NMOS failed nwell.2a
and diff/tap.9 beside the kit tap cell in the primitive sign-off of 17:21 UTC). The sized driver is
4.63 um × 7.28 um between rail centres. The sweep holds it and the driver that it replaced (0.42 um
and 2.4 um), each signed off in `signoff/primitives.toml` as the row holds it: beside a kit tap cell,
in an n-tap ring on `dvdd` inside a p-tap ring on `dvss` (`wrap_driver`, 136 um² and 107 um²). The
`driver` bench drives a sized switch pair from each, and in `signoff run signoff/primitives.toml` at
17:56 UTC on the layout of commit 324f882 (SIGNOFF PASS) `q` and `qb` cross at 78.5 % of the supply
at least for the sized driver (ss, 125 °C) and 70.5 % for the previous one (ff, −40 °C), against the
project rows of 50 %.

## The block after extraction

`signoff/subdac.toml` extracts the block with wire resistance and runs every bench on the
extracted netlist at the seven corners, `mc` on 40 samples at each. The extracted figures come from
`signoff run signoff/subdac.toml` at 18:51 UTC on the layout of commit b0d52cb, and the schematic's
from `signoff sim signoff/subdac.toml dc rout step --schematic` and `glitch psrr --schematic --at
lumped_junctions=1` at 19:08 UTC on the same commit. The schematic's mismatch benches were not rerun
for this block.

| Row | Limit | Schematic, worst | Extracted, worst |
|---|---|---|---|
| unit current | 9.5 to 10.5 uA | 9.9952 uA (ss, −40 °C) | 9.9947 uA (ss, −40 °C) |
| unit σ, unit 1 | at most 0.5 % | not rerun | 0.303 % (ss, −40 °C) |
| worst unit σ, units 2 to 7 | at most 0.5 % | not rerun | 0.366 % (unit 2, ss, −40 °C) |
| r_out at code 1 | at least 2 MΩ | 48.2 MΩ (ff, 125 °C) | 47.1 MΩ (ff, 125 °C) |
| settling (bits from one ideal 50 ps edge) | at most 4 ns | 1.95 ns (ss, −40 °C) | 2.40 ns (ss, −40 °C) |
| PSRR at 1 MHz | at least 40 dB | 44.4 dB (ss, 125 °C) | 43.1 dB (ss, 125 °C) |
| supply current | at most 120 uA | 101.5 uA (ff, 125 °C) | 101.6 uA (ff, 125 °C) |
| source margin | at least 0 | 21.9 mV (ff, −40 °C) | 23.8 mV (ff, −40 °C) |
| cascode margin | at least 0 | 58.9 mV (ss, 125 °C) | 55.9 mV (ss, 125 °C) |
| unit spread, no mismatch | at most 0.1 % | 0.000005 % | 0.0051 % (ff, −40 °C) |
| INL (stretch) | at most 0.0078 LSB | not rerun | 0.0125 LSB (ff, −40 °C), missed |
| DNL (stretch) | at most 0.0078 LSB | not rerun | 0.0101 LSB (tt, −40 °C), missed |
| glitch (stretch; bits switched together from ideal sources) | at most 5 pV·s | 1.17 pV·s (ss, −40 °C) | 1.45 pV·s (ss, −40 °C) |
| stage settling (stretch) | at most 22 ns | | 20.3 ns (ss, −40 °C) |
| DAC pins' least voltage (stretch) | at least 0.6 V | | 0.686 V |
| area (stretch) | at most 15,000 um² | | 13,461 um² |

Every binding row is met after extraction at the seven corners. Against the block before the
settling work (sign-off of 12:45 UTC on 37cce88) the settling at ss, −40 °C went from 2.83 ns to
2.40 ns, the glitch from 1.85 pV·s to 1.45 pV·s and the supply current from 101.3 uA to 101.6 uA,
and PSRR stayed at 43.1 dB. The wider drivers draw the 0.3 uA more at ff, 125 °C. On the schematic
the settling went the other way, from 1.46 ns to 1.95 ns, because the drivers now cross at about
90 % of the supply and the outputs overshoot by a few percent before they settle; after extraction
the earlier gate edges outweigh that. The unit spread of the block (0.0051 %) is the core's, so the
decoder row adds nothing there.

The glitch and PSRR benches on the extracted block leave out the lumped junctions, which the
extraction supplies on the `dvss` pin (the substrate network report, "Extracted block"). INL and DNL
moved from 0.0155 LSB and 0.0094 LSB to 0.0125 LSB and 0.0101 LSB with the array unchanged, because
the decoder's devices come before the array's in the netlist and the array's devices receive other
mismatch draws when the decoder changes. That was not checked sample by sample.

### Settling

The first extracted block missed the settling row at ss, −40 °C by 0.19 ns (4.19 ns in the sign-off
of 08:32 UTC on 9c02558, 2.19 ns on the schematic). The time is counted from the code edge, so it
holds the decoder and the drivers, and those slowed down after extraction far more than the
analog part did. Trials by hand on copies of that block's `step` deck at ss, −40 °C, each with one
change to the extracted netlist, split the 2 ns: with every wire resistance at a thousandth it read
3.99 ns, with the wiring capacitance of the decoder and gate lines also halved 3.33 ns, and with the
junction areas removed instead 3.56 ns. Halving the capacitance on `outp` and
`outn` or on the array's nodes moved it by 0.03 ns at most. The decoder was the slow part. Every
pull-up in the kit's cells is an `hvt` PMOS, and at ss, −40 °C and 1.2 V an `inv_1` rises in
0.88 ns into 8 fF where it falls in 0.09 ns (a bench of single kit cells at that corner). The
lines 3 to 6 came from two-stage cells (`buf_1`, `o21a_1`, `and2_1`, `and3_1`), and the lines 0
to 2 from `inv_4` bit inverters and one gate, so every line met one slow pull-up on each edge.
`t6` rose 1.49 ns after the code edge.

The decoder now takes one stage on lines 3 to 6, a NAND-type gate on the bits themselves whose
output is the inverted line (`inv_4`, `o21ai_2`, `nand2_2`, `nand3_2` giving `tb3` to `tb6`), and
their drivers swap `q` and `qb` by their placement. Lines 0 to 2 keep their bit inverters, now
`inv_8`, and their gates are the `_2` cells. In the trials the `_2` gates read 2.66 ns, `_4` gates
on lines 3 to 6 2.71 ns and `_4` gates on every line 2.74 ns, and a `_4` gate did not fit the
3.7 um between a driver and its neighbour's tap cell then. In the
sign-off of 12:45 UTC on commit 37cce88 the extracted block settles in 2.83 ns at ss, −40 °C,
1.2 V, and meets the row at all seven corners.

| Attempt | Where run | Settling at ss, −40 °C, 1.2 V | At ss, −40 °C, 1.14 V, max wiring |
|---|---|---|---|
| First block | sign-off, 08:32 UTC, 9c02558 | 4.19 ns | 8.14 ns (hand run on its scaled netlist) |
| Every driver device twice as wide | scratch copy of the layout, 07:34 UTC | 6.06 ns | |
| Driver output NMOS 0.84, 1.26 or 1.68 um instead of 0.42 um | hand runs on netlist copies | 4.21, 4.60, 4.87 ns | |
| One-stage decoder on lines 3 to 6, `_2` cells (the block as built) | sign-off, 12:45 UTC, 37cce88 | 2.83 ns | 5.54 ns (crossings below) |
| As built, with the driver's input inverter and pass gate twice as wide and `_4` gates | hand run on a netlist copy | 2.63 ns | 5.44 ns |

The wider output NMOS pulls the crossing of `q` and `qb` down (0.82 V at 0.84 um, 0.73 V at
1.68 um), which makes both edges slower. The netlist copies replaced the kit cells' extracted
devices with the kit's own cell netlists, which carry no junction areas, and those read 4.35 ns for
the first decoder against 4.19 ns in its sign-off, so they compare decoders and not absolute
figures.

### Settling at 1.14 V

At the crossing of ss, −40 °C and 1.14 V that block settled in 4.70 ns at nominal wiring and
5.54 ns at max. The step deck was rerun by hand on copies of the extracted netlist, with a few more
`meas` lines for the midpoint of each decoder output and the time when both gates of a pair are
within 10 % of their final levels. These scratch runs were not committed. They showed three parts.

- The 7-to-0 edge was the slow one. Every decoder output that rises does so through an `hvt` PMOS,
  and lines 0 to 2 first wait for the bit inverters to rise. `o21ai_2` was the slowest gate, because
  only one 2 um PMOS (and the two in series) pulls its output up.
- The drivers took 1.3 ns to 2.3 ns from their input's midpoint to the last gate edge. A slowly
  rising input reaches the `qb` inverter through the pass gate, and that inverter, with its strong
  pull-up, trips late, while its 0.42 um pull-down is slow once it does.
- After the last gate edge the outputs overshot and settled with the cascode sources, which the
  common sources and `vcas` had kicked by a few millivolts.

Each attempt below was drawn in the generators, built with `make views`, extracted with `signoff
extract` and moved to max wiring with `studies/scale_wiring.py`, and its `step` deck was run on
both copies. The runs were made between 16:55 and 18:50 UTC. Each row keeps the changes of the rows
above it unless it says otherwise.

| Attempt | Nominal wiring, 0→7 / 7→0 (ns) | Max wiring, 0→7 / 7→0 (ns) |
|---|---|---|
| The block of commit 8c99643 | 3.95 / 4.70 | 4.60 / 5.54 |
| 1. Driver output stage doubled, 0.84 um NMOS and 4.8 um PMOS | 3.93 / 3.90 | 4.55 / 4.61 |
| 2. `inv_16` bit inverters, moved to the east end of the row | 3.97 / 3.75 | 4.62 / 4.38 |
| Line 2 as a `nand2_2` of `b2n` and a `nand2_1` of `b1` and `b0`, and line 4 likewise from `b1n` and `b0n` | 3.43 / 3.72 | 3.98 / 4.38 |
| 3. Line 2 only, line 4 back on `o21ai_2` | 3.36 / 3.75 | 3.91 / 4.38 |
| Output NMOS 0.58 um, because 0.84 um fails DRC beside the kit tap cell | 3.45 / 3.81 | 4.02 / 4.45 |
| 4. `o21ai_4` on line 4, its driver and those east of it moved east | 3.45 / 3.60 | 4.02 / 4.27 |
| 5. `nand3_4`, `nand2_4` and `nand2_4` on lines 0 to 2 | 2.97 / 3.74 | 3.46 / 4.35 |
| 6. `nand2_2` instead of `nand2_1` beside line 2 (commit 324f882) | 2.91 / 3.63 | 3.40 / 4.28 |
| 7. One empty track between the bits and their complements, 0.5 um VPWR straps instead of plates | 2.89 / 3.48 | 3.38 / 4.06 |
| 8. Complements on metal 4 | 2.89 / 3.46 | 3.37 / 4.03 |
| 9. A second `inv_16` on `b2n`, a tap cell after every second inverter (commit b0d52cb) | 2.87 / 3.38 | 3.34 / 3.94 |

Line 4 with a helper NAND gained nothing on the 7-to-0 edge, where the single PMOS on `b2` in a
`nand2_2` is no stronger than the `o21ai_2`'s pull-up, and its gates came 1.4 ns later on the 0-to-7
edge, where `tb4` waited for the helper's own `hvt` rise. In
attempt 5 the heavier `nand2_4` input slowed the `nand2_1` helper, which attempt 6 corrects. The
decoder's complements carried 23 fF to 27 fF of wiring each, of which up to 7 fF was the bit track
beside them swinging the other way and 5 fF to 7 fF the supply metal under them, which attempts 7
and 8 reduce. With its load shared by two inverters, `b2n` no longer arrives last.

Three changes were drawn and abandoned. A `nor2_2` of `b1` and `b0` in front of a `nand2_4` on line 0
put 4.47 ns between the code edge and the midpoint of `t0`, because of its two `hvt` PMOS in series.
An `inv_8` on line 3 moved driver 4 far enough east that its `q` line crossed pair 5's `qb` line,
which LVS found as a short; the generator now refuses such a placement. Moving the bit inverters
west of line 0, next to the only gates that take the complements, made the block 15,022 um², over
the area row, so it went no further. Trials on netlist copies that were never drawn pointed the same
way: a NOR-type gate on the bits for lines 0 to 2 (`nor3_2`, with three `hvt` PMOS in series)
reached its midpoint 5.4 ns after the code edge, a buffer inverter at the driver's input moved delay
from one edge to the other, two or three times the `vcas` capacitor gained nothing once the drivers
were doubled, and an output PMOS 12 % narrower or 10 % wider, or an input inverter PMOS or pass gate
25 % wider, moved the 7-to-0 settling at max wiring of attempt 7 by 0.03 ns at most.

The settling row is met at all three wirings (table below), but not with the 20 % margin (3.2 ns)
at max wiring. There the last gate edge comes about 3.4 ns after the code edge (line 3 from
`inv_4`, then lines 5 and 0), and the outputs need about 0.55 ns more, against 0.84 ns for 6.2 time
constants of the output pole. Reaching 3.2 ns would need the gate edges by about 2.6 ns. Every line
has one `hvt` pull-up of a kit cell on each code edge and two driver stages behind it, and a wider
gate or driver moves the next driver east, which the pair pitch limits to about 4 um.

### Numerics

The extracted block has 9,804 wire resistors, and several of ngspice's defaults do not suit it.
The sub-DAC benches run KLU (`[spice] options` in `signoff/subdac.toml`): the step bench at
ss, −40 °C took 211 s with it and had not finished after 11 minutes without. The transient benches
take at most 10 ps steps (20 ps in the stage network), where they took 2 ps, which moved the
schematic's settling by 0.9 ps and its glitch by 0.6 %. The mismatch and `dc` benches solve to a
relative tolerance of 1e-4: at 1e-3 one sample at tt, −40 °C came out with unit 7 1.58 % off, where
the same seed read 0.11 % at the other cold corners, and the spread at ff, −40 °C read 0.060 %
instead of 0.0051 %. The stage network's transient stopped at its first time point ("timestep too
small" at a decoder output) until ngspice was told to add 10 aF from every node to ground
(`cshunt`), 14 fF over the whole block.

#### Operating points

signoff runs ngspice in its HSPICE mode for the kit, and in that mode every operating point and
every point of a dc sweep is solved from a cold start. On the extracted block Newton's method fails
its first 100 iterations from there at six of the eight codes and falls back to gmin stepping, so
600 of a mismatch run's 1,514 iterations went on attempts that failed. We tried to make the codes converge
directly, each on sample 1 at ff, −40 °C of the extracted block of commit 254e60f (ngspice runs of
22:00 to 23:00 UTC, counted with `rusage`):

| Attempt | Iterations for the eight codes | Codes that fell back |
|---|---|---|
| as signed off: one operating point a code | 1,514 | 6 |
| a dc sweep, to carry each code's solution into the next | 91 a point on four identical points; `itl2` changes nothing | every point is cold |
| `itl1=300` | 2,714 | 6 |
| node sets from code 2's own solution on the 67 named nets, code 2 alone | 14 | 0 |
| the same node sets from code 0's solution, code 2 alone | 234 | 1 of 1 |
| node sets at 0.6 V on the decoder's named nets, the analog nets at their values | 1,198 | 4 |
| node sets on the analog nets alone | 1,896 | 8 |
| the sparse solver instead of KLU | 910 (59 s against 16 s) | 3 |
| relative pivot threshold 0.1 or 0.9 | 1,282 and 1,474 | 5 and 6 |
| source stepping instead of gmin stepping | 3,096 | 0, but code 3 moved by 21 pA |
| no direct attempt, gmin steps of 10 | 1,055 | all 8 stepped |
| no direct attempt, gmin steps of 30 | 594 | all 8 stepped |
| no direct attempt, gmin steps of 100 | 572 (1,090 on sample 7 at ff, 125 °C) | all 8 stepped |

A node set can only start Newton near the answer when it holds that code's decoder state, and one
deck cannot change its node sets between codes, so no node set served every code. The mismatch and
`dc` benches now skip the direct attempt and step gmin by 30, which took 431 to 722 iterations on
sample 7 at each of the seven corners, with the same figures to the printed digits. The output
resistance bench keeps the direct attempt, because at ss, 125 °C all 13 of its bias points converge directly, and steps gmin by
30 where one falls back (953 iterations instead of 1,183 at ff, −40 °C). The core's mismatch bench
in the primitive sign-off converges directly but slowly at tt and ff (about 100 iterations a code),
and there gmin steps of 30 from the start took 290 to 359 iterations instead of 798 to 890 on
sample 1, while at ss, 125 °C they took 247 instead of 94. Its 280 runs read every figure within
0.00003 % of the runs before.

Going straight to gmin stepping did not hold on the candidate units of the resize. On their
schematics with native switches it ended at some codes on operating points that moved 0.07 uA
between two units in steps of 10, and 0.12 uA in steps of 30, while the direct attempt found the
right ones (the resize report, "Numerics"). The candidates were therefore run with the direct
attempt first (commit e40495d). On the extracted block that made the `mc` runs of a two-core
`.ci/run` slower: 158 of the 280 runs in 25 minutes beside the candidates' runs on the other six
cores, and 6 a minute once the machine was otherwise idle, against about 18 a minute before. That
would have taken the run past its hour, so the sign-off keeps gmin stepping
from the start in steps of 30, whose figures on the extracted block were checked above. The
layout of the resized block must settle this before its sign-off.

The mismatch bench also read its codes one operating point at a time and passed each current on
through `$&`, which prints six significant digits: 0.1 nA at code 7, or 0.001 % of a unit. It now
sweeps the code in one dc analysis, which in HSPICE mode solves the same cold points and keeps every
current to full precision.

#### Transient steps

The stage network at ss, −40 °C with 40 ps and 80 ps steps instead of 20 ps took 83 s and 38 s
against 142 s (single runs of 23:01 UTC on the block of commit b0d52cb), but the stage settling moved
by 4.7 ps and 3.4 ps, the least DAC voltage by 0.10 mV and 0.12 mV and the gain error by 0.00016 %
and 0.00014 %. The 10 ps and 20 ps limits stay. The benches' windows set their reference levels (the
step bench reads the settled level 10 ns after each edge), so they stay too.

#### Bench time, before and after

Each run's time is taken from its folder under `build/signoff/subdac/spec/`, from the write of
`run.sp` to the last write of `run.log`, summed over the bench's runs. The first column is the
six-core clean-clone run at commit 8c99643 that the CI budget issue quotes. The others are the
two-core clean-clone runs of 2026-12-23: before, commit 254e60f from 22:30 UTC (`taskset -c 0,1`),
after the operating-point change, commit af77892 from 23:06 UTC (`taskset -c 2,3`), and the final
benches, commit f83f375 from 00:24 UTC (`taskset -c 0,1`). The first two ran side by side for
36 minutes and were slowed alike by sharing the memory, and the third shared the machine only
with one single-threaded ngspice run.

| Bench | Runs | 8c99643, 6 cores, summed (longest) | 254e60f, 2 cores | af77892, 2 cores | f83f375, 2 cores |
|---|---|---|---|---|---|
| `mc` | 280 | 3,913 s (40 s) | 4,828 s (29 s) | 2,425 s (15 s) | 1,818 s (11 s) |
| `step_stage` | 7 | 635 s (102 s) | 1,054 s (170 s) | 1,156 s (173 s) | 963 s (161 s) |
| `step` | 7 | 228 s (36 s) | 388 s (63 s) | 338 s (52 s) | 284 s (46 s) |
| `glitch` | 7 | 205 s (32 s) | 426 s (65 s) | 435 s (67 s) | 344 s (56 s) |
| `rout` | 7 | 153 s (28 s) | 101 s (28 s) | 96 s (24 s) | 74 s (17 s) |
| `dc` | 7 | 94 s (19 s) | 162 s (32 s) | 63 s (12 s) | 54 s (9 s) |
| `psrr` | 7 | 15 s (3 s) | 22 s (5 s) | 19 s (3 s) | 17 s (4 s) |
| all | 322 | 5,243 s | 6,981 s | 4,532 s | 3,554 s |

In the primitive sign-off the core's `core_mc` went from 750 s (254e60f) to 358 s (f83f375) over
its 280 runs.

#### The figures before and after

`checks/compare_runs.py` compares the figures that two runs' benches printed, run by run, and fails
on a unit deviation or the spread that moved by more than 1e-4 % absolute, INL or DNL by more than
1e-6 LSB, or any other figure by more than 1e-6 of its value. Between the two-core runs of 254e60f
and af77892 it found every figure of `step`, `step_stage`, `glitch`, `psrr` and `rout` at the seven
corners unchanged, `dc` within 0.014 of its tolerance, and in `mc` 49 figures in 12 of the 280
samples moved by more than 1e-4 %, up to 0.052 % (unit 6 of sample 37 at tt, 125 °C). Those twelve
samples rerun at a relative tolerance of 1e-7 (runs of 23:59 UTC) show whose figures were off.
With the direct attempt of the signed-off bench, 40 figures in 11 of them moved again, so the runs before
had not converged to the figures' precision. With the gmin steps of the new bench, every figure of
the twelve came back as in the run after. In the twelfth, sample 38 at tt, 125 °C, code 7's current
moved by 0.04 pA between the two solutions and crossed a step of the six-digit text, which moved the
unit deviations by up to 0.00086 %.

With every current at full precision, the new bench on the 280 samples of the af77892 extraction
(runs of 00:03 to 00:12 UTC, a relative tolerance of 1e-4 against 1e-7) agrees to 1e-4 % in 276
samples. Samples 24 at ss, 125 °C and 3 at tt, 125 °C moved by up to 0.00069 % and 0.00043 %, and
at 1e-7 two samples found no operating point, where gmin and source stepping both failed. Against
the six-digit text of the run of af77892, the sweep moves 1,871 of the 2,520 figures by more than
1e-4 %, by up to 0.00104 %, which is the rounding. So the 1e-4 % comparison of before and after
cannot pass on the mismatch bench: the figures before carried errors
of up to 0.052 % from convergence and 0.001 % from their text, and a relative tolerance of 1e-4
leaves up to 0.0007 % in a few samples. Between the sign-offs of 254e60f and f83f375 the σ rows
moved by at most 0.0029 % (unit 6 at tt, 125 °C, 0.2181 % to 0.2152 %), the worst σ stayed at
0.366 % (unit 2 at ss, −40 °C), and the worst INL and DNL at 0.0125 LSB and 0.0101 LSB. Every figure
of the other sub-DAC benches and of the primitive sign-off's benches at the seven corners agreed,
`core_mc` within 0.3 of its tolerance.

## Crossings with scaled wiring

signoff extracts the wiring once, at Magic's nominal coefficients, so the `res` and `cap` corners
of a configuration never reach the block's wires. `studies/scale_wiring.py` writes a copy of the
extracted netlist with every wire resistor and capacitor scaled to the kit's max or min
extraction, read from the OpenRCX tables under `PDK_ROOT`, and leaves every device line as it is.
A resistance ratio is a layer's resistance per length in the max or min table over the nom table,
and a capacitance ratio is its ground capacitance at the least spacing. The netlist does not say
which layer an element lies on, so the copy takes the bound over the four layers the block uses.

| Layer | R min/nom | R max/nom | C min/nom | C max/nom |
|---|---|---|---|---|
| li1 | 0.8203 | 1.3281 | 0.8209 | 1.2797 |
| met1 | 0.8400 | 1.1600 | 0.8117 | 1.3139 |
| met2 | 0.8400 | 1.1600 | 0.8467 | 1.3007 |
| met3 | 0.8085 | 1.1915 | 0.9988 | 1.4275 |
| applied | 0.8085 | 1.3281 | 0.8117 | 1.4275 |

`make wiring-crossings` (also the last step of `make crossings`) runs `dc`, `rout`, `step`,
`glitch`, `step_stage` and `outcap` on `studies/subdac_wiring_crossings.toml` at 1.14 V: ss at
−40 °C with the kit's high resistor and capacitor corners and ff at 125 °C with the low ones, each
with the wiring at nominal, max and min, so that the wires run with the transistors and against
them. The figures below come from that target run at 19:07 to 19:19 UTC on the layout of commit
b0d52cb, and the schematic's from `signoff sim studies/subdac_crossings.toml dc rout step glitch
step_stage` at 19:16 UTC on the same commit. The schematic has no wires, so its two passive settings
read the same.

| Point | Wiring | Unit current (uA) | Source margin (mV) | Cascode margin (mV) | r_out (MΩ) | Settling (ns) | Glitch (pV·s) | Stage settling (ns) |
|---|---|---|---|---|---|---|---|---|
| ss, −40 °C | schematic | 9.9931 | 29.9 | 101.7 | 840.8 | 2.80 | 1.40 | 20.05 |
| ss, −40 °C | nominal | 9.9925 | 29.9 | 98.4 | 810.9 | 3.38 | 1.63 | 21.00 |
| ss, −40 °C | max | 9.9924 | 30.2 | 97.6 | 805.0 | 3.94 | 1.76 | 21.27 |
| ss, −40 °C | min | 9.9926 | 29.7 | 98.9 | 814.2 | 3.63 | 1.57 | 20.87 |
| ff, 125 °C | schematic | 9.9984 | 18.7 | 84.4 | 58.4 | 0.97 | 0.53 | 18.96 |
| ff, 125 °C | nominal | 9.9980 | 19.9 | 82.4 | 55.7 | 1.63 | 0.73 | 19.33 |
| ff, 125 °C | max | 9.9978 | 20.0 | 81.6 | 55.0 | 1.91 | 0.82 | 19.45 |
| ff, 125 °C | min | 9.9981 | 19.8 | 82.9 | 56.2 | 1.51 | 0.69 | 19.28 |

The supply current stays between 99.5 uA and 101.2 uA and the unit spread under 0.007 % at every
point. Every row holds at every crossing. Before this work the settling at ss, −40 °C read 4.70 ns,
5.54 ns and 4.32 ns at nominal, max and min wiring (12:54 to 13:09 UTC on ae3b865); it now reads
3.38 ns, 3.94 ns and 3.63 ns, and the glitch fell from 2.19 pV·s, 2.44 pV·s and 2.07 pV·s to
1.63 pV·s, 1.76 pV·s and 1.57 pV·s. The settling does not follow the wiring in order, because the
figure is the last exit from a 0.28 mV band, and a few percent of overshoot after the last gate
edge decides on which side of the band the tail ends. On the schematic the crossing settles in
2.80 ns, 0.3 ns later than with the old drivers, for the same overshoot.

`outcap` reads each output's own capacitance from its pole against `rload` with no load
capacitor. At ss, −40 °C and 1.14 V it is 70.1 fF and 70.9 fF at nominal wiring, 82.3 fF and
84.5 fF at max and 64.6 fF and 64.9 fF at min (same run). With the 50 fF load, 6.2 time constants
of 1 kΩ come to 0.75 ns at nominal wiring and 0.83 ns at max, against settling of 3.38 ns and
3.94 ns. The rest is the decoder and the drivers, whose last gate edge now comes about 3.4 ns after
the code edge at max wiring, as the section on settling at 1.14 V describes.

## Margins

The least margin of each binding row after extraction, over the seven corners (sign-off of
18:51 UTC on b0d52cb) and the wiring crossings (19:07 to 19:19 UTC), beside the schematic's over the
seven corners (19:08 UTC) and its crossings (19:16 UTC), all on the same commit. The mismatch rows
run at the seven corners only, and PSRR is not among the crossing benches.

| Row | Limit | Schematic, least margin | Extracted, least margin |
|---|---|---|---|
| unit current | 9.5 to 10.5 uA | 0.493 uA (ss, −40 °C, 1.14 V) | 0.492 uA (ss, −40 °C, 1.14 V, max wiring) |
| unit σ, every unit | at most 0.5 % | 0.156 % (ss, −40 °C, 08:15 UTC on 9c02558, not rerun) | 0.134 % (unit 2, ss, −40 °C) |
| r_out | at least 2 MΩ | 46.2 MΩ (ff, 125 °C) | 45.1 MΩ (ff, 125 °C) |
| settling | at most 4 ns | 1.20 ns (ss, −40 °C, 1.14 V) | 0.06 ns (ss, −40 °C, 1.14 V, max wiring) |
| PSRR at 1 MHz | at least 40 dB | 4.4 dB (ss, 125 °C) | 3.1 dB (ss, 125 °C) |
| supply current | at most 120 uA | 18.5 uA (ff, 125 °C) | 18.4 uA (ff, 125 °C) |
| source margin | at least 0 | 18.7 mV (ff, 125 °C, 1.14 V) | 19.8 mV (ff, 125 °C, 1.14 V, min wiring) |
| cascode margin | at least 0 | 58.9 mV (ss, 125 °C) | 55.9 mV (ss, 125 °C) |
| unit spread | at most 0.1 % | 0.1000 % (ff, −40 °C) | 0.0934 % (ss, −40 °C, 1.14 V, max wiring) |

The settling at 1.2 V has 1.60 ns left after extraction (2.40 ns at ss, −40 °C). At 1.14 V with max
wiring it has 0.06 ns, short of the 0.8 ns that a 20 % margin would be.

## Faults on the block

In the sign-off of 18:51 UTC on the layout of commit b0d52cb, as in those of 08:32 UTC on 9c02558
and 12:45 UTC on 37cce88:

| Fault | Must fail | Result |
|---|---|---|
| `dummy_shorted` | `lvs:subdac` | caught |
| `deep_nwell_missing` | `lvs:subdac` (avss and the substrate shorted) | caught |
| `guard_ring_broken` | `make block-layout-check`, which reads the block's GDS alone | caught, "guard ring open" |
| `cascode_l_min` | the `rout` row | not caught: the row held at every corner (47.5 MΩ at ff, 125 °C at 12:45 UTC), listed in `signoff/pending` |

`cascode_l_min` builds layouts and netlists both (design review finding 25). As first written it
drew the cascodes at 0.15 um, which the generators refuse for `nfet_01v8_lvt` (0.35 um at least),
so its build stopped and signoff counted no catch. It now draws them at 0.35 um, and its extracted
netlist holds the sixteen cascode fingers at w = 4, l = 0.35 (for example `X3 xcore_m5 xcore_vcas
xcore_com5 avss sky130_fd_pr__nfet_01v8_lvt ... w=4 l=0.35`, wire nodes shortened). The first run of that build showed
the core assembler to be wrong at that length: the short cascode's gate bar ended so near its drain
that the `vcas` via landed on the `iref` line, lvs failed, and r_out read 0.79 MΩ. The `vcas` via now
keeps 0.6 um east of the reference cascode's drain, and the sized core's GDS is unchanged by that
(compared with KLayout). With the short cascodes drawn correctly, r_out holds at 47.5 MΩ at ff,
125 °C, as the schematic does (47.9 MΩ), because the saturated switch cascodes the unit, so the fault
catches nothing and stays listed. The r_out bench now reads the small-signal conductance at thirteen
biases, as the core bench does: the slope of its DC sweep read −9,258 MΩ at tt on the faulted block,
which would have failed the row for a reason that had nothing to do with the fault.

## Run time

The sub-DAC sign-off on the extracted block is the longest part of CI. These are whole `.ci/run`s on
clean clones, held to two cores, with HOME empty:

| Commit | Start (UTC) | Cores | Whole run | Primitive sign-off | Sub-DAC sign-off |
|---|---|---|---|---|---|
| 6e3658c | 2026-12-23 19:26 | 0 and 1, beside a six-core run | 65 min 52 s | 472 s | 3,353 s |
| 254e60f | 2026-12-23 22:30 | 0 and 1, beside the next run | 71 min 58 s | 510 s | 3,660 s |
| af77892 | 2026-12-23 23:06 | 2 and 3, beside the run above | 51 min 12 s | 475 s | 2,464 s |
| f83f375 | 2026-12-24 00:24 | 0 and 1, beside one ngspice run | 38 min 42 s | 291 s | 1,912 s |
| 35dc33f | 2026-12-24 01:24 | 0 and 1, machine otherwise idle | 39 min 37 s | 303 s | 1,944 s |
| 22286a5 | 2026-12-24 05:12 | 0 and 1, machine otherwise idle after 05:13 | 50 min 40 s | 364 s | 2,498 s |

The run of f83f375 passed (26 passed, 0 failed). It is within the hour that CI allows but 8 min 42 s
over the 30 minutes that we hold it to on two cores. Of its 2,322 s the sub-DAC's benches took
1,811 s, the sub-DAC's four faults 100 s, the primitive sign-off 291 s, the glitch sensitivity test
76 s and the 20 steps before the sign-offs 43 s. The benches' 3,554 s of simulation on two cores
are half the mismatch bench (280 runs of about 6.5 s, about 2 s of which ngspice spends reading the
15,000-line extracted netlist) and a quarter the stage network, whose seven transients at 20 ps
steps take up to 161 s each. Neither is shortened without moving a figure (see "Numerics").

The run of 22286a5 (the resize's benches: the `dc` bench's replicas and two more operating points)
passed too (28 passed, 0 failed), but every bench ran slower, the unchanged ones most: summed over
their runs, `step_stage` took 1,271 s against 840 s in the run of 35dc33f, `glitch` 486 s against
327 s, `step` 389 s against 269 s and `mc` 2,317 s against 1,965 s. The benches that did not change
slowed by 45 % to 51 %, so we take most of the difference as the machine's and not the change's;
the run is 9 min 20 s under the hour and 20 min 40 s over the 30 minutes.
