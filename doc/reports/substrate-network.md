# Supply and substrate network of the sub-DAC

The `glitch` and `psrr` benches no longer feed the sub-DAC from ideal sources. Each of its four supply
pins hangs on a bond wire, a package lead and an on-chip rail, and the decoder's ground reaches the deep
n-well of the analog core through the substrate. Both benches include one subcircuit,
`supply_network` in `benches/subdac/supply_network.sp`, whose values are worked out below by hand from
the planned floorplan and the kit's own figures. Its parameters are these:

| Parameter | Default | Effect |
|---|---|---|
| `substrate_scale` | 1 | multiplies every substrate resistance |
| `decoder_path_scale` | 1 | multiplies the four resistances from the decoder's taps to the substrate under the deep n-well, for the sensitivity test |
| `lumped_junctions` | 0 | at 1 puts in the three junction capacitors, which a run on the schematic needs (the extracted block brings its own) |

The network has these elements:

| Element | Between | Value |
|---|---|---|
| `rpin_*`, `lpin_*` | board supply or ground and each of `avdd`, `dvdd`, `avss`, `dvss` | 2.5 Ω, 2 nH |
| `rtap_decoder` | `dvss` and the substrate under the decoder row | 310 Ω |
| `rgap_decoder` | the decoder row and the enclosure's outer p-tap ring | 250 Ω |
| `rtap_ring` | the outer ring's substrate and `dvss` (the ring is on `dvss`) | 9 Ω |
| `rgap_enclosure` | the outer ring and the deep n-well's edge | 5 Ω |
| `rspread_enclosure` | the deep n-well's edge and the substrate under it | 220 Ω |
| `rtap_die` | the outer ring and the rest of the die's substrate taps | 170 Ω |
| `cdnwell_substrate` | the substrate under the deep n-well and `avdd` | 0.90 pF |
| `cpwell_dnwell` | the isolated p-well (`avss`) and the deep n-well (`avdd`) | 3.46 pF |
| `cnwell_decoder` | the decoder row's n-well (`dvdd`) and the substrate under it | 0.10 pF |

The rest of the die is taken as one ground node at the board's ground, so the noisy logic that shares
the die is not in the network. The decoder's inputs in the `glitch` bench come from ideal sources on
the board's ground that switch the three bits together. The block does not retime its bits, so a
driver that lets `b[2]` lag `b[1]` and `b[0]` passes the code through 0 on the 3-to-4 step. With a
kit `buf_4` or `buf_8` a bit the glitch at ss, −40 °C fails the 5 pV·s stretch row.

## Floorplan assumed

| Piece | Size or distance | Source |
|---|---|---|
| deep n-well | 150 um × 90 um, perimeter 480 um | the array in its enclosure (149.4 um × 68.2 um in the rings report) with the cascode and switch rows below it |
| isolated p-well | 146.7 um × 86.7 um, perimeter 467 um | 1.66 um inside the deep n-well's edge (rings report, enclosure steps) |
| decoder row | 100 um × 2.72 um, n-well 100 um × 1.6 um facing the enclosure | seven drivers and ten cells spread along the switch row |
| decoder n-well to deep n-well edge | 4.5 um | nwell.7 |
| decoder substrate taps to deep n-well edge | 6.6 um | 4.5 um, the n-well half of the row and half the p half |
| enclosure's outer p-tap ring | 0.53 um to 1.03 um outside the deep n-well's edge, 488 um around | rings report, enclosure steps |
| nearest other substrate taps of the die | 20 um beyond the outer ring, about 520 um around | assumed |

## Pins

Each pin gets 1.5 mm of 25 um gold bond wire (about 1 nH/mm and 0.05 Ω/mm, so 1.5 nH and 0.075 Ω),
a package lead of about 0.5 nH and 0.02 Ω, and 300 um of 6 um-wide metal 4 rail between its pad and
the block (50 squares at 47 mΩ per square from Magic's sky130A tech file, 2.35 Ω). We round the sums to
2.5 Ω and 2 nH. The `avdd` and `dvdd` paths both start at the one board supply, so the `psrr` bench
puts its ripple there, and `avss` and `dvss` each return to the board's ground on their own wire.

## Substrate resistances

Magic's sky130A extraction takes the substrate and p-well at 4.4 kΩ per square (`resist
(pwell,isosub)/well 4400000` in milliohms), and we use the same sheet for every substrate path.

| Element | Calculation | Value |
|---|---|---|
| `rtap_decoder` | the row's p half, 1.2 um wide, fed evenly between taps every 10 um: 4400 × (10 / 1.2) / 12 = 3.06 kΩ a segment, ten segments in parallel | 306 Ω, taken as 310 Ω |
| `rgap_decoder` | 5.6 um from the decoder's taps to the ring across 100 um of row: 4400 × 5.6 / 100 | 246 Ω, taken as 250 Ω |
| `rtap_ring` | the ring into 1 um of substrate along 488 um: 4400 × 1 / 488 | 9.0 Ω |
| `rgap_enclosure` | 0.53 um from the ring to the deep n-well's edge along 480 um: 4400 × 0.53 / 480 | 4.9 Ω, taken as 5 Ω |
| `rspread_enclosure` | the 150 um × 90 um area under the deep n-well, fed evenly and drained along both long sides: 4400 × (90 / 150) / 12 | 220 Ω |
| `rtap_die` | 20 um to the die's other taps along 520 um: 4400 × 20 / 520 | 169 Ω, taken as 170 Ω |

## Junction capacitances

The kit's junction models give the zero-bias capacitance, its grading and built-in voltage, and the tt
corner's multipliers (`libs.tech/ngspice/corners/tt/nonfet.spice`). At 1.2 V of reverse bias
C = C_j0 / (1 + V / φ)^m for the area and the sidewall:

| Junction | Area part | Sidewall part | Total |
|---|---|---|---|
| deep n-well to substrate (`diode_ps2dn`) | 13,500 um² × 0.0774 fF/um² / 1.780 = 587 fF | 480 um × 0.826 fF/um / 1.266 = 313 fF | 0.90 pF |
| p-well to deep n-well (`diode_pw2dn`) | 12,720 um² × 0.382 fF/um² / 1.460 = 3,333 fF | 467 um × 0.360 fF/um / 1.316 = 128 fF | 3.46 pF |
| decoder n-well to substrate (`diode_ps2nw`) | 160 um² × 0.0900 fF/um² / 1.700 = 8.5 fF | 203 um × 0.576 fF/um / 1.332 = 88 fF | 0.10 pF |

A second computation, an `.ac` of the kit's `diode_ps2dn` and `diode_pw2dn` models at tt with the same
areas and perimeters at 1.2 V, gives 0.897 pF and 3.466 pF. `tests/test_supply_network.py` runs it in CI
against the values in the network.

The network holds these as linear capacitors at their tt values. With the kit's diodes in their place,
trapezoidal integration diverged on the pin inductors at the tt corners ("timestep too small" at
tt_cold and tt_hot with tenfold substrate resistance, and a runaway ringing of the decoder's supply on
the network without a substrate), while the same network with linear capacitors gave the same glitch
under trapezoidal and Gear integration (0.80114 and 0.80115 pV·s at tt). The kit scales these junctions
by about 1.18 at ss and 0.79 at ff, so the network's coupling is somewhat low at ss and high at ff.

## Supply bounce

Nothing on the block decouples its supplies but its own devices and the p-well junction, so the
decoder's switching rings on the pins. In the `glitch` bench at tt (a copy of signoff's run deck with
probes, 00:40 UTC), on the 3-to-4 step:

| Node | Least | Greatest |
|---|---|---|
| `dvss` | −12.2 mV | +26.6 mV |
| `dvdd` | 1.171 V | 1.212 V |
| `avss` | −9.1 mV | +12.9 mV |
| `avdd` | 1.191 V | 1.213 V |

The bounce hardly reaches the glitch, though. Two copies of the bench, run with `signoff sim` at the
seven corners at 00:46 UTC and 00:48 UTC, show it. With 2 pF more from `dvdd` to `dvss` and from `avdd`
to `avss` (as decoupling in the layout would add) the figure at ss, −40 °C is 1.2147 pV·s, and with
ideal pins (1 uΩ and 1 fH) it is 1.2399 pV·s, against 1.2096 pV·s on the network. The glitch is the
block's own, the hazards of the code's three bits switching at once and the charge of the switch gates,
not its supply. Decoupling is still worth placing in the layout for the amplifier beside it.

## Substrate-borne share

The share is the part of the glitch that the substrate carries. We take it as the difference between
the `glitch` figure on the whole network and on the same network without its substrate (only the pins
and the p-well junction, `tests/cases/supply_network_no_substrate.sp`). The figure is the larger of the
two steps. Runs: `signoff sim signoff/subdac.toml glitch --at substrate_scale=1,10` at 00:26 UTC and the
no-substrate copy at 00:27 UTC, both on the schematic in the tree of commit de3e220. The junctions were
always in the network then. They now need `--schematic --at lumped_junctions=1`, which gives the same
1.2096 pV·s at ss_cold (run by the sensitivity test at 06:59 UTC).

| Corner | Whole network (pV·s) | No substrate (pV·s) | Substrate-borne share (pV·s) | Tenfold substrate resistance (pV·s) |
|---|---|---|---|---|
| tt | 0.8084 | 0.7914 | 0.0170 | 0.7941 |
| tt_cold | 1.0564 | 1.0340 | 0.0224 | 1.0373 |
| tt_hot | 0.6515 | 0.6481 | 0.0034 | 0.6478 |
| ss_cold | 1.2096 | 1.1889 | 0.0207 | 1.1897 |
| ss_hot | 0.9456 | 0.9383 | 0.0073 | 0.9389 |
| ff_cold | 0.8148 | 0.7954 | 0.0194 | 0.7979 |
| ff_hot | 0.4164 | 0.4166 | 0.0002 | 0.4162 |

The substrate carries about 2 % of the glitch. Most of it comes from the decoder's switching on its
own supply pins and from the code's hazards, and the whole figure stays under a quarter of the 5 pV·s
stretch row at every corner. Tenfold resistance on every substrate path removes most of the share. The
runs under "Extracted block" show that this comes through the ring's and the die's taps, which hold
`dvss`, and not through the enclosure's own 225 Ω.

A hand estimate gives the same order. At about 1 GHz, the ringing of the decoder's supply, the ring
follows `dvss` (9 Ω to it against 170 Ω to the die), and 225 Ω in series with 0.90 pF (177 Ω) feed
`avdd`, which sits on 2.5 Ω and 2 nH (about 15 Ω) with `avss` hung on it through 3.46 pF. About 5 % of
the 27 mV on `dvss` reaches the enclosure, 1.4 mV. Between codes 3 and 4 one unit more sits on one side,
so a common shift of every unit's current by g_m × 1.4 mV (about 0.1 mS for a 10 uA unit) leaves
0.14 uA, 0.14 mV across 1 kΩ, in the difference. Over about 0.5 ns that is 0.07 pV·s, three to four
times the simulated share, which is as close as a lumped hand estimate of a ringing can be.

The sensitivity test (`tests/test_glitch_sensitivity.py`) runs the bench on the schematic with the
lumped junctions at ss_cold, with `decoder_path_scale` at 1 and 10, and fails unless the figure moves by
at least half the share in the table above (0.0104 pV·s there). The same test runs the bench on the
network without a substrate and requires that run to fail the check, since with no substrate the scale
changes nothing.

The decoder and drivers drawn for the 1.14 V settling row (commit b0d52cb) change this. In
`signoff sim signoff/subdac.toml glitch --schematic --at lumped_junctions=1 --at substrate_scale=1,10`
and the no-substrate copy at 20:33 UTC on that layout's schematic, the whole network reads 1.1685 pV·s
at ss, −40 °C against 1.1751 pV·s without the substrate, so the substrate now lowers the figure by
0.0066 pV·s there, and it lowers it at five of the seven corners (by 0.087 pV·s at ff, −40 °C). The
table above describes the earlier decoder. The sensitivity test's schematic case moved the figure by
0.0039 pV·s, under half the old share, and is now a listed miss until the share is measured for the
present decoder and the test can take a share of either sign.

At the crossings (`signoff sim studies/subdac_crossings.toml glitch` at 2026-12-23 01:53 UTC, 1.14 V)
the glitch is 1.60 pV·s at most, at ss, −40 °C, against the 5 pV·s row.

## Extracted block

Once the block has a layout, signoff simulates its extracted netlist, and Magic's extraction brings
capacitance of its own for the wells. The sky130A tech file gives the deep n-well 120 aF/um² to the
substrate and the p-well 120 aF/um² to the deep n-well under it, as area terms only, with no sidewall
and no bias dependence. An n-well outside the deep n-well gets the same to the substrate. The substrate
is one node with no resistance, and in the block that node is `dvss`, because the outer p-tap ring is on
`dvss`. Every well junction therefore lands on the `dvss` pin, on the chip side of its bond wire, and
none of it passes through the lumped substrate resistances.

| Lumped junction | Extracted between | Extracted value | Of it, well area at 120 aF/um² |
|---|---|---|---|
| `cdnwell_substrate` | `avdd` and the `dvss` pin | 1.304 pF | 1.231 pF (deep n-well, 10,257 um²) |
| `cpwell_dnwell` | `avss` and `avdd` | 1.226 pF | 1.161 pF (p-well, 9,674 um²) |
| `cnwell_decoder` | `dvdd` and the `dvss` pin | 74.2 fF | 48 fF (decoder's n-well, 403 um²) |

The values are the sums of the capacitors between those nets in the block's netlist, which the
sensitivity test's run without `--schematic` extracted at 06:59 UTC from the GDS of 06:44 UTC. Each is
four capacitors, one at each piece of the RC-extracted `avdd` or `dvdd`, and every one of them ends on
the `dvss` port itself rather than on a piece of the `dvss` wiring. The analog core alone
(`signoff extract signoff/primitives.toml subdac_core`, 06:30 UTC) gives the same 1.304 pF to its
`vsub` and 1.226 pF to `avss`. The areas were measured on the extracted GDS, and the decoder's is the
n-well outside the deep n-well less the part that the core has on its own.

Because the extraction holds all three junctions, the network leaves them out by default.
`lumped_junctions` is 0 in the subcircuit and in both benches, which is right for the extracted block,
and a run on the schematic must set it to 1 (`signoff sim signoff/subdac.toml glitch --schematic --at
lumped_junctions=1`). On the extracted block only the pins and the substrate resistances stay lumped,
and no junction is missing from the extraction.

Note that the extraction's values are not the kit's. The kit's diodes at the core's areas and
perimeters (an `.ac` of `diode_ps2dn` and `diode_pw2dn` at tt and 1.2 V of reverse bias, 06:30 UTC)
give 0.72 pF from the deep n-well to the substrate and 2.67 pF from the p-well to the deep n-well. The
extracted block carries 1.7 times the kit's deep n-well junction and 0.44 times its p-well junction, so
`avss` is tied less firmly to `avdd` than on the schematic.

The substrate-borne share stays measured on the schematic network, where the decoder reaches the
enclosure through the lumped resistances. The sensitivity test scales only that path with
`decoder_path_scale`: `rtap_decoder`, `rgap_decoder`, `rgap_enclosure` and `rspread_enclosure`, from
the decoder's taps across the gap to the outer ring and on under the deep n-well. The ring's own tap to
`dvss` (`rtap_ring`) and the die's taps (`rtap_die`) keep their values. Scaling them changes how firmly
`dvss` is held, and on the extracted block that alone moved the figure past the threshold (finding 27
of the design review).

The figures below are the larger of the two steps at ss_cold. The first, fourth and fifth rows are the
sensitivity test's own runs (`python3 tests/test_glitch_sensitivity.py`, started at 06:58 UTC, the
extracted runs done at 07:18 UTC). The two halves of the path were scaled on their own in a copy of the
network in the build folder (06:22 UTC).

| Scaled by ten | Netlist | At 1 (pV·s) | At 10 (pV·s) | Change (pV·s) |
|---|---|---|---|---|
| decoder-to-enclosure path (`decoder_path_scale`) | schematic, lumped junctions | 1.2096 | 1.2368 | +0.0272 |
| decoder half (`rtap_decoder`, `rgap_decoder`) | schematic, lumped junctions | 1.2096 | 1.2024 | −0.0072 |
| enclosure half (`rgap_enclosure`, `rspread_enclosure`) | schematic, lumped junctions | 1.2096 | 1.2453 | +0.0357 |
| decoder-to-enclosure path, network without a substrate | schematic, p-well junction | 1.1889 | 1.1889 | 0 |
| decoder-to-enclosure path | extracted block | 1.8127 | 1.8127 | 0 |

On the schematic the path moves the figure by 2.6 times the 0.0104 pV·s that the test needs. It moves
it up, which suggests that the enclosure's 225 Ω and the deep n-well junction damp the ringing between
`avdd` and `dvss` more than they carry the decoder's noise in.

On the extracted block the figure does not move, because the junctions sit on the `dvss` pin and the
lumped path now ends open at the enclosure. The smaller step changes by less than 0.0001 pV·s (1.5729
pV·s at both scales). The test runs the extracted block all the same and prints its figures, and a
change under half the share is a listed miss rather than a failure. While the configuration gives the
block no layout, `signoff sim` without `--schematic` would simulate the schematic, so the test says so
and counts that as a listed miss as well. Note that the extracted block's glitch, 1.81 pV·s at ss_cold,
is half as large again as the schematic's 1.21 pV·s, though still well inside the 5 pV·s stretch row.

## PSRR through the network

Row 5 moves by at most 0.024 dB (44.432 dB to 44.408 dB at ss_hot, the least corner, against the ideal
supplies of the previous issue). At 1 MHz each pin's 2 nH is 13 mΩ, and its 2.5 Ω sits in series with a
block whose supply impedance is in the kilohms, so the ripple reaches `avdd` and `dvdd` almost whole.
The bench now holds code 7 from the chip's `dvdd` rather than from the board supply.
With the lumped junctions in (`signoff sim signoff/subdac.toml psrr --schematic --corner ss_hot --at
lumped_junctions=1`, 06:29 UTC) row 5 reads 44.408 dB as before, and the schematic at the benches'
default, without them, reads 44.408 dB too (06:29 UTC).
