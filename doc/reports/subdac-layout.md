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
