# Rings and routes

The sub-DAC's analog core sits in a deep n-well, away from the decoder's substrate noise, and its
switch gates and outputs run as shielded routes. This report covers the primitives drawn for that:
the n-well ring, the PMOS current cell that lives in one, the deep n-well enclosure, and the
shielded route with its coupling bench. Every figure below comes from the `make test` run of
2026-12-22 at 23:16 UTC on commit 0a7ec33 (primitive sign-off SIGNOFF PASS), unless the text says
otherwise.

## N-well ring

`nwell_ring` draws the same closed ring as `ptap_ring` (tap, licon, li, mcon and metal 1, with the
same contact rows and optional teeth), in n-tap, inside n-well. The well is either a band that
reaches 0.18 um past the tap on both sides (`well band`, the default, for a guard ring around
NMOS) or covers the ring and its whole box (`well full`, for PMOS inside it).

| Parameter | Meaning |
|---|---|
| `box` | inner edge of the ring, {x1 y1 x2 y2} in um |
| `width` | ring width, at least 0.29 um |
| `net` | the ring's net, labelled on its metal 1 |
| `teeth` | optional {count first pitch height length}, as for `ptap_ring` |
| `well` | optional, `band` or `full` |

Both ring types are drawn by one procedure, so the `guard_ring_broken` fault now cuts p-tap and
n-tap rings alike.

## PMOS current cell

`current_cell` with polarity `p` puts a `pfet_01v8_lvt` source device under a `pfet_01v8_lvt`
cascode, with the same straps as the NMOS cell. One n-well is painted over the cell's whole
outline, because the two devices' own wells would otherwise stand closer than the 1.27 um n-well
spacing. The wrapper puts it in an `nwell_ring` with a full well on `vwell`. The xschem schematic
is `xschem/current_cell_p.sch`, with `s` at the top of its symbol.

| Variant | Source W / L, fingers | Cascode W / L, fingers | Ring | Wrapper | Area |
|---|---|---|---|---|---|
| smallest | 0.84 / 0.35 um, 2 | 0.42 / 0.35 um, 1 | 0.5 um | 4.49 × 5.15 um | 23 um² |
| bias mirror | 16 / 2 um, 4 | 8 / 0.5 um, 2 | 0.5 um | 12.37 × 12.31 um | 152 um² |
| large | 24 / 4 um, 4 | 12 / 1 um, 2 | 0.75 um | 20.87 × 16.81 um | 351 um² |

The bias mirror variant was sized for the 10 uA branch that feeds the sub-DAC's cascode bias
diode from `avdd`. A `pfet_01v8_lvt` of 16 um / 2 um, diode-connected at 10 uA, has a source-gate
voltage of 0.69 V at tt (one ngspice operating point with the kit's combined models, run while
choosing the size and not kept in CI), against 0.78 V for 8 um / 2 um. That leaves the mirror's
output about 0.25 V of overdrive within the 0.5 V or so above the bias diode. The size is a
starting point for the sub-DAC's schematic, which sets the final one.

## Deep n-well enclosure

`deep_nwell` draws three rings and the deep n-well around a box:

| From the box edge, outwards | With 0.5 um rings | Rule that sets it |
|---|---|---|
| isolated p-well's p-tap ring (`ground`) | 0 to 0.5 um | ring width |
| n-well band starts | 0.63 um | p-tap to n-well 0.13 um (diff/tap.11) |
| n-tap ring (`well`) | 0.81 to 1.31 um | n-well over n-tap 0.18 um (diff/tap.10) |
| deep n-well edge | 1.66 um | n-well 1.03 um inside the edge (nwell.5a) |
| n-well band ends | 2.06 um | n-well 0.4 um outside the edge (nwell.5a) |
| substrate p-tap ring (`substrate`) | 2.19 to 2.69 um | p-tap to n-well 0.13 um |

The steps are computed in `pantile::deep_nwell_steps` from the ring width. With 1 um rings the
deep n-well edge is at 2.16 um and the outer ring ends at 3.69 um. A wider n-tap ring widens the
band to keep 0.18 um of well on both sides. The generator refuses an isolated p-well narrower than
the 1.27 um n-well spacing (nwell.2a), since the band's inner edges face each other across it.

Magic's extraction takes the p-well inside a deep n-well as a node of its own, so the ground ring
and the substrate ring are two nets and LVS can prove the isolation. `wrap_deep_nwell` puts a bare
NMOS cell in the enclosure, its box 0.6 um around the cell, with the cell's body on `avss`, the
n-well ring on `avdd` and the substrate ring on `vsub`.

| Variant | Cell | Wrapper | Area | Same cell in a p-tap ring |
|---|---|---|---|---|
| switch pair | `switch_pair_lvt_w4p0_l0p35_f2` | 13.40 × 11.76 um | 158 um² | 67 um² |
| current cell | `current_cell_n_w25p2_l12p6_f4_clvt_wc8p0_lc1p0_fc2` | 58.68 × 18.81 um | 1,104 um² | 784 um² |
| sub-DAC array | the 8 × 4 `unit_array` | 149.43 × 68.20 um | 10,191 um² | 9,467 um² (1 um ring) |

All three pass drc, lvs and pex with `avss` and `vsub` as separate pins, and the layout check
finds the array's centroid unchanged in the enclosure. The array's tap teeth hang from the `avss`
ring, as they hung from the plain ring. The `deep_nwell_missing` fault leaves the deep n-well layer
out. Its lvs run fails with "the ports avss and vsub are shorted (that net is the substrate's)".

### Overhead for the sub-DAC floorplan

As drawn, the enclosure adds 2.19 um on each side to a wrapper with a 0.5 um p-tap ring (3.29 um
from the cell's edge to the outer ring's tap edge, against 1.1 um), and 2.69 um on each side with
1 um rings. An n-well on another net, such as the decoder row's, must stay 4.5 um from the deep
n-well's edge (nwell.7), which is 2.97 um beyond the outer ring's tap with 1 um rings and 3.47 um
with 0.5 um rings. The enclosure does not draw that spacing.

The sub-DAC's array with its 1 um ring is 146.0 um × 64.8 um, 9,467 um², 63 % of the 15,000 um²
area stretch row. As drawn in the enclosure with 0.5 um rings it is 149.4 um × 68.2 um, 10,191 um²
or 68 % of the row. With 1 um rings it would be about 151.4 um × 70.2 um, 10,624 um² or 71 %. Either
is before the cascode and switch rows, the bias, the routes, the decoder row and its 4.5 um
spacing are added.

## Shielded route

`shielded_route` draws the signal wire along a Manhattan path from the cell's origin. A shield wire
runs on each side at a fixed space, built from the path offset to both sides, so that each bend is
mitred by the same rule and keeps the space. Past each end of the signal a cap joins the two
shields, so the shield is one ring of metal around the signal, which leaves through a via stack at
each end. With `plane 1` the metal below carries a plane under the whole route, stopped 1 um short
of each end to clear the via stack, and joined to both shields by vias every 5 um or less.

| Parameter | Meaning |
|---|---|
| `path` | {x0 y0 x1 y1 ...} in um; points that go straight on are merged |
| `layer` | `metal2`, `metal3` or `metal4` |
| `width`, `space`, `shield_width` | signal width, signal-to-shield space, shield width |
| `plane` | 0 or 1 |
| `net`, `shield_net` | optional, the signal's and the shield's nets, `sig` and `shield` unless given |
| `shielded` | optional, 0 draws the signal alone (the coupling bench's bare route) |

The generator refuses a path that is not Manhattan, a segment of no length, a path that turns back
on itself, and one whose segments, shields included, come within the metal spacing of a segment
they do not join. It also refuses a width or space under the layer's floor, a space that the
0.52 um pad of an end via would break, a shield too narrow for a via pad, a plane without shields,
and a plane on an end segment shorter than 2 um.

`wrap_route` places a diode-connected `nfet_01v8_lvt` (0.84 um / 0.35 um) beyond each end, its
gate and drain on the signal through the via stack, its source strapped on metal 1 to the p-tap
ring. Both ends must run horizontally and lie at the route's edge. LVS then sees the route join two
devices, and a break in it would split `sig`.

| Variant | Layer | Path | Plane | Wrapper | Area |
|---|---|---|---|---|---|
| straight | metal 2 | 20 um east | off | 27.18 × 4.67 um | 127 um² |
| Z, signal `outp`, shield `avss` | metal 3 | 10 east, 8 north, 15 east | on (metal 2) | 32.48 × 12.82 um | 416 um² |
| U | metal 2 | 12 east, 10 north, 12 west | on (metal 1) | 17.79 × 14.67 um | 261 um² |
| four bends | metal 4 | 8 east, 6 north, 8 east, 6 south, 8 east | off | 31.48 × 10.82 um | 340 um² |

The signal is 0.3 um and the shields 0.52 um in all four, with 0.3 um of space on metal 2 and
0.45 um on metals 3 and 4. All pass drc, lvs and pex.

## Coupling

The `coupling` bench places two cells of the same geometry: a 50 um metal 2 route, 0.3 um wide,
once shielded (0.3 um space, 0.52 um shields, no plane) and once bare. Each has an aggressor on
metal 2 beside it whose edge is 1.12 um from the signal's edge (0.3 um outside the shield in the
shielded cell), and a 0.3 um metal 3 aggressor crossing its middle. The signal is held at 0.6 V by
a source with no ac part while one aggressor at a time is driven, and the signal's current at
1 MHz gives the coupling capacitance.

| Coupling of the signal to | Shielded | Bare |
|---|---|---|
| aggressor beside it on metal 2 | 1.22 aF | 1,763.3 aF |
| aggressor crossing on metal 3 | 55.8 aF | 65.5 aF |

The figures are the same at all seven corners: the wiring is extracted once, at Magic's nominal
coefficients, and the corners' `cap` setting does not scale it. Magic couples two
wires of one metal only across the empty space between them, so the shield takes all of the
side coupling except about 1 aF around the ends. The project row `route_shielded_side_coupling`
holds it to 20 aF, about 1 % of the bare figure. The `shield_missing` fault paints no shields and
its run fails that row at 1,763.3 aF. The crossing aggressor is not shielded from above, and the
shields take only some 15 % of its coupling. A plane on the metal above would be needed to cut it,
which this generator does not draw.

The bare figure is checked by hand from the tech file. Its extraction section gives
`defaultsidewall allm2 metal2 50 0.3`, and Magic takes the sidewall coupling as 50 aF·um/um × L /
(s + 0.3 um). For L = 50 um and s = 1.12 um that is 2,500 / 1.42 = 1,760.6 aF, 0.16 % under the
bench's 1,763.3 aF. `tests/test_coupling.py` reads the coefficient from the kit's tech file and the
figure from the sign-off's tt run, and fails beyond 5 %.

## What the layout check proves

`make layout-check` runs on every wrapper and both coupling cells. For each ring it proves, from
the GDS alone:

| Ring | Proved |
|---|---|
| p-tap ring | its tap (on psdm) merges to one polygon with one hole, and every NMOS diffusion lies in the hole of some p-tap ring |
| n-tap ring | its tap (on nsdm) merges to one polygon with one hole, and every PMOS diffusion lies in the hole of some n-tap ring |
| deep n-well | it holds at least one p-tap ring wholly inside, every device in such a ring's hole lies inside it, n-well covers its whole edge, and that n-well holds a closed n-tap ring |

It reads only the tap and implant layers for a ring, so a ring broken in li or metal 1 but whole in
tap passes. It does not check that a ring is on the right net or that the rings have contacts,
which LVS covers for the nets it sees.
