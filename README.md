# pantile

pantile is a Tcl library of Magic layout generators for SKY130 analog primitives, and the
matched blocks that we build from them for a pipelined converter at 1.2 V. The first block is the
3-bit sub-DAC of a pipeline stage, the second its residue amplifier. Every cell is drawn by our
own generators from the kit's devices, has an xschem schematic, and is signed off by `signoff` on
what the build has just made.

## Tools

| Tool | Used for |
|---|---|
| Magic with sky130A under `$PDK_ROOT` (default `/opt/pdk`) | drawing every layout |
| xschem | schematics, exported as LVS netlists in batch mode |
| netgen | LVS, run by `signoff` |
| KLayout | the kit's DRC deck, run by `signoff`, and its Python module in `$PYTHON_EXE` (default `/opt/eda/bin/python3`) for the layout check |
| ngspice | benches and the sizing script's comparison |
| tclsh 8.6, GNU make | the build and the tests |
| `signoff` | the project's sign-off, required |

`signoff` is installed on the machine and is not part of this repository. Only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Use

On a fresh machine with the tools above:

```
make         # builds every layout and netlist from source, then signoff run on every configuration
make test    # what CI runs: unit tests, the build, signoff, the pending list, "N passed, N failed"
```

`make views` builds only the layouts (`build/gds/`) and netlists (`build/netlist/`).
`make layout-check` runs the layout check on the built wrappers.
`make sizing` reruns the sizing script, which rewrites `sizing/sizes.tcl`. `make slice-figures`
copies the unit-slice figures of the last primitive sign-off into `sizing/slice.csv`, from which
the sizing script chooses the switch. `make crossings` runs the unit slice and the sub-DAC's
`dc`, `rout`, `step`, `glitch` and `step_stage` once at the crossings (`studies/slice_crossings.toml`
and `studies/subdac_crossings.toml`), outside CI, and then `make wiring-crossings`, which runs the
same benches on the extracted sub-DAC with its wiring at the kit's nominal, max and min extraction
(`studies/subdac_wiring_crossings.toml`). `studies/scale_wiring.py` writes the scaled copies of the
extracted netlist from the kit's OpenRCX tables. `make subdac-netlist` exports only the sub-DAC and
the cells that it places. `tclsh studies/subdac_matching.tcl` works out the matching that the INL
and DNL rows need, and `studies/subdac_settling.sh` draws the settling plot of the sub-DAC report
from a `step` run (it needs gnuplot).

## Primitives

Each generator is a procedure in the `pantile` package that takes a dict of parameters, draws
one cell named after them, and labels its ports on metal. An illegal parameter stops it with a
message before anything is drawn.

| Generator | Draws | Ports |
|---|---|---|
| `current_cell` | polarity `n`: `nfet_01v8_lvt` source device under an `nfet_01v8_lvt` or `nfet_03v3_nvt` cascode; polarity `p`: `pfet_01v8_lvt` under `pfet_01v8_lvt`, in one n-well; with drain, gate and source straps | `d cg g s` |
| `switch_pair` | two switches, each with a half-width dummy on the opposite phase | `outp outn q qb com` |
| `switch_driver` | the switch driver of `xschem/switch_driver.sch`: an inverter and a pass gate into two output inverters, `nfet_01v8` and `pfet_01v8` at 0.15 um, NMOS along the `dvss` rail and PMOS under the `dvdd` rail in one n-well | `t q qb dvdd dvss` |
| `unit_array` | common-centroid array of `nfet_01v8_lvt` segments in groups, inside one ring of shorted dummy segments, optionally compacted | `d0` … `dN-1 g s` |
| `ptap_ring` | closed p-tap ring (tap, li and metal 1) around a box, optionally with tap teeth from its left side | its net |
| `nwell_ring` | closed n-tap ring in n-well, the well as a band over the ring or over the whole box | its net |
| `deep_nwell` | deep n-well with a p-tap ring for its isolated p-well, an n-well ring over its edge and a p-tap ring in the substrate outside | its three nets |
| `shielded_route` | signal wire on metal 2, 3 or 4 along a Manhattan path, shield wires on both sides joined by a cap past each end, optionally a plane on the metal below | the signal's and the shield's nets (`sig shield` unless named) |
| `wrap` | a bare cell inside a `ptap_ring` with the `vsub` body pin, or a PMOS cell inside an `nwell_ring` with the `vwell` body pin | the cell's, and the body |
| `wrap_deep_nwell` | a bare NMOS cell in a `deep_nwell`, its body on `avss` | the cell's, then `avss avdd vsub` |
| `wrap_route` | a route with a diode-connected nfet at each end, in a `ptap_ring` | the route's, and `vsub` |
| `wrap_driver` | a bare driver beside a kit tap cell, in the row's n-tap ring on `dvdd` (`row_ring`) inside a `ptap_ring` on `dvss` | the driver's |
| `route_coupling` | a straight route, shielded or bare, with an aggressor beside it and one crossing above, wrapped like a route | `sig` (`shield`) `side cross vsub` |

A bare transistor cell has no tap, so every variant is signed off in its wrapper, and the
schematic wrapper has the same body pin. An array is too wide for its ring alone to keep every
diffusion within the kit's 15 um latch-up distance of a tap, so its wrapper's ring grows a tap
tooth along each gap between device rows. The teeth hang from the left side only, which keeps the
ring one polygon with one hole. The rings, the deep n-well and the routes are described with their
variants and figures in `doc/reports/rings-and-routes.md`.

`unit_array` takes the group count, the segments per group, the segment device (`w`, `l`,
`fingers`) and the pattern, a list of rows of group numbers with the bottom row first. It refuses
a pattern in which any group's centroid is off the array's. Each segment's drain carries a label
with its group's net, and each dummy's a label `s`, so that the layout check can tell the groups
apart from the layout alone. The sub-DAC's array is eight groups (the reference `d0` and the
units `d1` to `d7`) of four segments, each segment a quarter of the sized source device, with one
segment of every group in each of the four rows. Three optional parameters compact an array:
`dummy_width` narrows the dummy rows at top and bottom, `dummy_length` shortens the dummy columns at
the sides, and `tracks over` runs the drain tracks on metal 2 over the devices, either side of the
source strap, instead of in a band above each row. A cut-down dummy keeps its edge that faces the
array where a full one would have it, so every outer segment still sees an inner segment's poly
pitch and diffusion spacing. The defaults draw the array as before. The sub-DAC's array compacted
(1 um dummies, tracks over) is 4,695 um² in its ring against 9,467 um². The variants are listed in `lib/pantile/sweep.tcl`:
the sized unit, the ends and a middle of each parameter, both cascode devices, and rings of
0.5 um to 2 um width around cells from 4 um to 60 um across.

## Sub-DAC

The sub-DAC's schematic is `xschem/subdac.sch`: a decoder of `sky130_fd_sc_hd` cells on
`dvdd` and `dvss`, a driver for each of the seven lines, and the analog core `xcore`. The core,
`xschem/subdac_core.sch`, holds the seven switch pairs, the unit array with its eight cascodes, and
the cascode bias branch fed from `iref` through an NMOS copy and a PMOS mirror. Its ports are
`q0 qb0` … `q6 qb6 outp outn iref avdd avss vsub`, where `vsub` is the substrate ring outside the
deep n-well, which the block ties to `dvss`. Sizes come from `sizing/sizes.tcl` when
`make netlists` writes `build/netlist/subdac_core.spice` and `build/netlist/subdac.spice`. The block's
layout (`blocks/subdac/subdac.tcl`, `pantile::subdac`, built by `make layouts`) places the core and,
at least 4.5 um above its deep n-well, one row on `dvdd` and `dvss`: the decoder's kit cells, read by
reference from the kit's Magic library under `PDK_ROOT`, and the seven drivers over their pairs. Lines
3 to 6 come inverted from a single NAND-type gate on the bits, and their drivers are placed as drawn,
so that the driver's `qb` reaches the pair's `q`. The other drivers are mirrored. Line 2 is a NAND of
`b2n` and a NAND of the two low bits. Where a gate is wider than the space beside its driver, the
driver and those east of it move east and both gate lines jog, and the generator stops if a driver
would reach the next pair's `qb` line. The bit inverters (two `inv_16` in parallel on `b2n`) sit at the
east end of the row, and the complements run back on metal 4, one track clear of the bits on metal 3.
The row sits in a closed n-tap ring on `dvdd` whose
well band meets the row's n-well, and the block in an outer p-tap ring on `dvss`. A kit tap cell
against each decoder gate ties the substrate under the row's NMOS, because the kit's latch-up rule
(LU.2) does not reach across the n-tap ring's band. `signoff run signoff/subdac.toml` extracts the
block with wire resistance and runs every bench on it at the seven corners, the mismatch bench on 40
samples at each.

The core's layout is drawn by `blocks/subdac/core.tcl` (`pantile::subdac_core`, built by
`make layouts`) in one deep n-well enclosure: the switch row along the top, facing the drivers, the
`outp` and `outn` buses on metal 3 between `avss` shields leaving on the west side, the cascode row,
the compacted array in its own `avss` ring with a metal 3 source mesh and its drain lines leaving on
the east side, the reference copy and the PMOS mirror in its n-tap ring along the bottom, and the
`vcas` diode and capacitor beside the cascodes. The gate pins `q_k` and `qb_k` sit on metal 2 along
the top edge, `iref` on the east edge. Every size comes from `sizing/sizes.tcl`. The core is signed
off in `signoff/primitives.toml` with wire resistance, and its bench `benches/primitives/core.sp`
drives the gates from ideal sources and prints the seven unit currents, the output resistance at
code 1 and the unit spread with no mismatch (`benches/primitives/spread.ctl`, held to hand values by
`tests/test_unit_spread.py`). `benches/primitives/core_mc.sp` prints each unit's deviation for the
40 mismatch samples. `make pictures` draws the core to `doc/reports/subdac-core.png`, and
`doc/reports/subdac-layout.md` gives the floorplan, the area and the extracted figures.

| Bench | Prints |
|---|---|
| `benches/subdac/dc.sp` | seven unit currents, the ground-pin current at each code, the source and cascode margins of unit 0 at 0.6 V |
| `benches/subdac/mc.sp` | each unit's deviation from the mean of its sample, INL and DNL (one mismatch sample a run) |
| `benches/subdac/rout.sp` | the least output resistance at code 1, `outp` from 0.6 V to 0.9 V |
| `benches/subdac/step.sp` | the settling time of the 0 to 7 and 7 to 0 steps, and where `q` and `qb` cross; the three bits come from one ideal 50 ps edge |
| `benches/subdac/psrr.sp` | the supply rejection at 1 MHz with code 7 held, the ripple on the board supply behind both supply pins |
| `benches/subdac/step_stage.sp` | the stage network of `doc/reports/stage-network.md` with a two-pole model of the residue amplifier: the residue's settling, the DAC pins' least and greatest voltage, the DAC path's gain against the input path, and the loop's phase margin |
| `benches/subdac/glitch.sp` | the glitch of the 3 to 4 and 4 to 3 steps, the area of the differential output outside the band between its initial and final levels; the three bits switch together from ideal sources |

INL, DNL and the settling time are computed by `benches/subdac/inl_dnl.ctl` and
`benches/subdac/settle.ctl`, which the benches include and `tests/test_subdac_scripts.py` holds to
hand calculations. The glitch area comes from `benches/subdac/glitch.ctl`, held to hand areas by
`tests/test_glitch_script.py`. The `glitch` and `psrr` benches feed the block through
`benches/subdac/supply_network.sp`, a lumped model of the four supply pins and of the substrate
between the decoder row and the deep n-well, derived in `doc/reports/substrate-network.md`.
`tests/test_glitch_sensitivity.py` runs `glitch` on the schematic network with the
decoder-to-enclosure resistances scaled by ten and fails unless the figure moves by half the
substrate-borne share that the report gives. That share was measured with an earlier decoder, and with
the present one the substrate lowers the figure, so the schematic case is a listed miss for now. On the extracted block the deep n-well's junctions come
from the extraction and land on the `dvss` pin, so the benches leave the lumped ones out
(`lumped_junctions`, 1 on the schematic only), and the same run there cannot move the figure, which the
test prints as a listed miss. The stage
network study (`studies/stage-network/run.sh`, outside CI, about 8 minutes) compares six networks
between the sub-DAC and the residue amplifier and writes `studies/stage-network/results.csv`; the
chosen one is the `step_stage` bench. The figures at the seven corners, the bias branch, the INL and DNL against area
trade and the crossings are in `doc/reports/subdac-schematic.md`.

## Layout check

`checks/layout_check.py` reads the GDS that Magic wrote, flattened, and knows nothing of the
generators' parameters. Run it in `$PYTHON_EXE`:

```
$PYTHON_EXE checks/layout_check.py build/gds/*_wrap.gds build/gds/*_coupling.gds
$PYTHON_EXE checks/layout_check.py --centroid build/gds/unit_array_*_wrap.gds
```

`make core-layout-check` runs both on the core's own GDS, `build/gds/subdac_core.gds`.

A tap or a diffusion is p-type where it overlaps psdm and n-type where it overlaps nsdm, and one
with neither or both implants fails. Every merged p-tap polygon and every merged n-tap polygon must
be a ring with exactly one hole. Every NMOS diffusion must lie inside a p-tap ring's hole, and
every PMOS diffusion inside an n-tap ring's hole. A device is judged by the innermost ring around it,
so a PMOS in the isolated p-well needs an n-tap ring of its own, in one n-well polygon with it.
An NMOS that overlaps neither n-well nor deep n-well, such as one in a row of standard cells, may
have an n-tap ring between it and its p-tap ring, because its body is the substrate under that
ring's well band. Every point of an NMOS diffusion that has its ring must lie within 15 um of a
p-tap, and of such a PMOS diffusion within 15 um of an n-tap in its n-well, after the kit's
latch-up rules LU.2 and LU.3 (measured here from the tap's edge, not its contact's centre).
A tap inside a placement, at any depth, of one of the kit's well-tap cells (the sky130_fd_sc_hd
macros of class CORE WELLTAP, such as `sky130_fd_sc_hd__tapvpwrvgnd_1`) is a tie, not a ring. Ties
are left out before the rings are merged and never hold a device, but they count towards the 15 um
reach, while a tap drawn flat or in a cell of our own must still be a ring. A deep n-well must
hold a p-tap ring wholly
inside it, with every device of that ring inside it too, and n-well must cover its whole edge and
hold a closed n-tap ring there.

With `--centroid`, the check finds the one cell whose name starts with `unit_array_` and judges
only the diffusions and labels inside it, so that the devices beside an array in a core or a block
are left alone. A file with no such cell or with two fails. Each of the array's diffusions is a
segment of the group that its label names, or a dummy if the label is `s`, and the gate areas (poly over diffusion) of every group must have the array's
centroid exactly. The comparison uses the integer sums Σ(a·x) · A_all = Σ_all(a·x) · A_group in
database units, because a 5 nm tolerance would let a whole group of the 32-segment array through
one grid step off (it stays 4.375 nm off, since the array follows it by 0.625 nm). The check prints
each group's gate area and centroid, and exits 1 on a failure, on a missing layer or label, and on
a file that cannot be read. `make test` runs it as its own step, and the `guard_ring_broken` fault
runs it on layouts whose rings have a 5 nm gap.

## Sizing

`tclsh sizing/sizing.tcl` reproduces the thesis unit current of 9.449 uA, sizes our 10 uA unit,
prints every margin at the seven corners, and writes `sizing/sizes.tcl`. It takes the switch
device from the unit-slice figures in `sizing/slice.csv`. The switch whose slice holds every
bound at every corner and keeps the greatest least output resistance is chosen, which is the lvt
switch now. `make test` fails if `sizing/slice.csv` has gone stale against the fresh sign-off. The device fits that it
uses come from `sizing/characterise.py`, which runs the kit models in ngspice and writes
`sizing/devices.tcl`. Both generated files are committed.

For a candidate unit, `tclsh sizing/sizing.tcl --sigma S --ratio W/L [--series 2]
[--switch lvt|nvt|nvt_long] --out FILE` sizes the source device for a mismatch target and the
cascode, bias diode, mirror and switch from ngspice sweeps of the unit stack at the seven corners
and the 1.14 V crossings (about 2.5 minutes). The candidates of the resize study are in
`sizing/candidates/`, and the chosen one in `sizing/sizes_resize.tcl`. `PANTILE_SIZES=FILE` makes
the netlist export, `sizing/replicas.tcl` and the layout run take another sizes file, and
`signoff sim signoff/subdac.toml BENCH --schematic -D netlist=FOLDER` runs a candidate's schematic
(the sub-DAC resize report gives the commands). `tclsh studies/inl_yield.tcl --sigma S` is the INL
and DNL yield model.

## Layout of the repository

| Folder | Holds |
|---|---|
| `lib/pantile/` | the generators and shared helpers |
| `lib/build_layouts.tcl` | the Magic script that draws every swept variant and the blocks |
| `blocks/` | block assemblers (`subdac/core.tcl`, `subdac/subdac.tcl`) |
| `checks/` | the layout check, and `compare_runs.py`, which compares the bench figures of two sign-off runs |
| `sizing/` | the sizing script, the device fits and the generated sizes |
| `xschem/` | schematic templates, symbols, the project's `xschemrc` and the export script |
| `benches/` | ngspice decks that `signoff` runs (`primitives/`, `subdac/`), and `run_slice.py` for slice studies on the schematic netlists |
| `studies/` | configurations and scripts for runs made once outside CI |
| `signoff/` | configurations, copies of the locked limits, and `pending` |
| `tests/` | unit tests, `cases/` written here, and `run`, the test driver |
| `doc/` | the design review record, reports of studies in `doc/reports/`, and `draw_layout.py`, which draws a GDS to a PNG |

## Development

The primitive sign-off (drc, lvs and pex on 31 cells, the `cell` bench and both unit-slice
benches at the seven corners at 1.2 V and again at 1.14 V, the `coupling` and `driver` benches, the
`core` bench on the extracted core at the seven corners with 280 mismatch runs of `core_mc`, and
seven faults) took 291 s of wall time in the `.ci/run` of 2026-12-24 from 00:24 UTC on a clean clone
of commit f83f375 with HOME empty, held to two cores (`taskset -c 0,1`) while one single-threaded ngspice run of ours went on
beside it.
The sub-DAC sign-off (every bench on the extracted block at the seven corners, 280 mismatch runs,
four faults) took 1,912 s, and the whole run 38 min 42 s (26 passed, 0 failed). That is within the
hour that CI allows but over the 30 minutes that we hold it to on two cores. The same run on commit
254e60f, before the mismatch and `dc` benches went straight to gmin stepping, took 71 min 58 s
(the sub-DAC layout report, "Run time", gives these runs and where the time goes). The figures
quoted in the design review record and in the reports come from `build/signoff/*/spec/values.csv`
of the run that they name. The slice figures are kept
in `sizing/slice.csv`.

To see whether a change to a bench moved its figures, compare the spec folders of two sign-off runs:

```
python3 checks/compare_runs.py BEFORE/build/signoff/subdac/spec build/signoff/subdac/spec mc dc rout
```

It fails on a unit deviation or the spread that moved by more than 1e-4 %, on INL or DNL that moved
by more than 1e-6 LSB, and on any other figure that moved by more than 1e-6 of its value.

The specification tables in `signoff/*.limits.toml` and the locked pending list are copies of
the project's lock, refreshed with `rsync -rl --exclude pending ../shared/lock/ .` and compared
by `signoff lock`.
