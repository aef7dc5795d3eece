# Unit array

The sub-DAC's current sources are one common-centroid array. There are eight groups, the
reference `d0` and the units `d1` to `d7`. Each group has four segments, and each segment is a
quarter of the sized source device: an `nfet_01v8_lvt` of 6.3 um / 12.6 um in one finger, so that
a group has the 25.2 um / 12.6 um of the sized current cell. The segments sit in four rows of
eight, inside one ring of dummy segments of the same size:

| Row (top first) | Groups, left to right |
|---|---|
| 4 | 7 6 5 4 3 2 1 0 |
| 3 | 3 2 1 0 7 6 5 4 |
| 2 | 4 5 6 7 0 1 2 3 |
| 1 | 0 1 2 3 4 5 6 7 |

Each row is the point reflection of another (row 4 of row 1, row 3 of row 2), so every group's
centroid is the array's. Each group also has exactly one segment in every row, so a drop that
differs from row to row, such as the one along the source spine, is shared by all groups alike.
The generator checks a pattern before it draws anything. A pattern whose groups do not all share
the centroid is refused, with the group and its offset in pitches named.

## Layout

Every device, segment or dummy, is the same kit device drawn with its gate contacts below it,
placed on one column pitch and one row pitch. The gate areas of the segments are then exact
translates of each other, and the centroid in the layout follows the pattern without rounding.

| Net | How it is joined |
|---|---|
| `g` | a via from each segment's gate bar to a metal 2 track under the row, out to a metal 1 spine |
| `s` | a metal 2 row through the middle of each device row, with a via on every source column, out to a metal 1 spine |
| `d0` … `d7` | a metal 1 riser from each drain column to its group's metal 2 track in the gap above the row, out to one metal 1 spine per group |
| dummies | drain, gate and source joined on metal 1 below the device, and on the `s` row |

The spines stand to the right of the array, in the order `d0` to `d7`, `g`, `s`. Each gap between
rows holds a slot for every group's drain track, so the row pitch is the device width plus
4.6 um for eight groups. Every drain diffusion carries a label with its group's net, and every
dummy a label `s`. The layout check assigns segments to groups from these labels alone.

The sub-DAC array is 146 um by 65 um with its ring, too wide for the ring alone to bring every
diffusion within the kit's 15 um latch-up distance of a tap. The first run of the array in the
primitive sign-off failed drc on exactly that rule (LU.2, 64 places in the middle rows). The
wrapper's `ptap_ring` now grows a tap tooth (tap with contacts and li, no metal) along each of the
five gaps between device rows. The teeth leave the ring's left side and stop short of its right
side, which keeps the merged tap one polygon with one hole. The drain risers cross the teeth on
metal 1.

## Variants

| Variant | Groups × segments | Segment W / L, fingers | Ring | Wrapper | Area |
|---|---|---|---|---|---|
| small | 2 × 2, one row `0 1 1 0` | 0.84 um / 0.35 um, 2 | 0.5 um | 17.1 um × 7.5 um | 128 um² |
| middle | 4 × 4, two rows `0 1 2 3 3 2 1 0` | 4 um / 2 um, 2 | 0.75 um | 60.0 um × 19.3 um | 1,160 um² |
| sub-DAC | 8 × 4, the pattern above | 6.3 um / 12.6 um, 1 | 1 um | 146.0 um × 64.8 um | 9,467 um² |

All three pass drc, lvs and pex in the primitive sign-off (`make test`, 2026-12-22), and the layout
check passes on all three. LVS merges the four segments of a group into one device and drops the
shorted dummies on both sides.

## Figures of the layout check

From `make layout-check` on the same build, each group's gate area and centroid:

| Variant | Gate area of a group | Centroid of every group and of the array |
|---|---|---|
| small | 0.588 um² | (5.1750, 2.0200) um |
| middle | 32.000 um² | (24.1650, 6.9000) um |
| sub-DAC | 317.52 um² | (61.5600, 27.2500) um |

By hand, the sub-DAC array's column pitch is 12.6 um of gate plus 0.58 um of contacts and
diffusion plus the 0.5 um gap, 13.68 um, and its row pitch is 6.3 um + 4.6 um = 10.9 um. The
segments take columns 1 to 8 and rows 1 to 4, so the centroid is (4.5 × 13.68, 2.5 × 10.9) =
(61.56, 27.25) um, and a group's gate area is 25.2 um × 12.6 um = 317.52 um². Both agree exactly
with the check, and `tests/test_sized_array.py` holds them in `make test`.

## Notes for the sub-DAC

- The array takes 9,467 um² with its ring. The plan estimated some 8,000 um² drawn for the array
  and 11,000 um² to 13,000 um² for the block, against the 15,000 um² of the stretch area row. The
  array alone is 18 % over its estimate, so the floorplan should be re-estimated before the
  sub-DAC is laid out. The drain-track gaps take 4.6 um of the 10.9 um row pitch. Fewer groups in
  a row would shorten the gaps but give up the one-segment-per-row property.
- The source rows carry 20 uA each (eight segments of 2.5 uA). By hand, with metal 2 at about
  0.125 Ω/sq and the 1.1 um wide row, the drop from the far end of a row to the spine is about
  0.11 mV, and the groups' averages differ by about 16 uV. At an overdrive near 0.25 V that is
  about 0.01 % of current, well under the 0.5 % mismatch row. This is a hand estimate and was not
  simulated.
- The drain tracks of the groups differ in length, so the groups' drain capacitances differ. This
  matters for settling, not for DC matching, and will show in the sub-DAC's extracted `step`
  bench.
- The teeth are joined to the ring at the left side only, through li and tap. They carry no DC
  current.
