Design review findings
======================

We keep our own record of the findings raised against the plan, so that each one has
a place where it is tested. The figures in the "failing case" column are the reviewers' hand
calculations and schematic runs. Figures from our own runs name the run. Where the part that
covers a finding is not built yet, the column names that part, and ``signoff/pending`` carries
its row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 27 27

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 1
     - high
     - A switch with its gate at 1.2 V, its source near 0.5 V and its body on ``avss`` has a
       threshold of about 0.62 V at tt and 0.70 V at ss, −40 °C, so it runs saturated and not
       as a 20 mV linear switch. Making it linear takes about 100 um of width and over 0.5 pF on
       each output, which alone costs 3.3 ns of settling.
     - The switch is budgeted as a saturated device of a few um, and the source and cascode
       must fit under its source voltage. The native ``nfet_03v3_nvt`` switch is kept as the
       alternative, with its off leakage held against the unit current.
     - The sizing script solves the switch source voltage at all seven corners (0.473 V to
       0.591 V for the 4 um / 0.35 um switch, ``tclsh sizing/sizing.tcl``). The ``slice_lvt``
       and ``slice_nvt`` benches of the primitive sign-off compare the two switches at every
       corner. The lvt switch is kept, with a least r_out of 48.9 MΩ against 7.4 MΩ (48.2 MΩ against 7.3 MΩ with the sub-DAC's bias branch), and it is
       not saturated at the hot corners with the output at 0.6 V. The native switch leaks at
       most 7.0 nA at ff, 125 °C. The unit-slice report gives the runs and the reasons.
   * - 2
     - high
     - A source device sized for g_m/I_D = 5.3 has V_Dsat of 0.305 V at tt and 0.40 V at 125 °C,
       so the stack needs 0.655 V to 0.765 V and the source device falls into triode at the
       hot corners.
     - The source device is drawn near W/L = 2, and the sizing script evaluates every headroom
       equation at all seven corners and stops on a negative margin.
     - ``tests/test_sizing.tcl`` (a margin of −1 mV must fail). The ``cell_margin_source`` row
       of the primitive sign-off holds the source device 50 mV over V_Dsat at every corner on
       the extracted cell (least 23.7 mV at ff, −40 °C in the run noted in the README).
   * - 3
     - high
     - The matching area was set at 27 °C. At ff, −40 °C g_m/I_D is about 11.3 per volt for
       W/L = 2, so 70 um² gives σ = 0.69 % against the 0.5 % row.
     - The area is sized at the corner of highest g_m/I_D for a 0.35 % target. Our script finds
       11.38 per volt at ff, −40 °C and 315 um² a unit (25.2 um / 12.6 um in four fingers).
     - The sizing script and its ngspice comparison at tt. The sub-DAC's ``mc`` bench holds
       every unit to 0.5 % over 40 samples at the seven corners (``unit_mismatch`` and six
       project rows). On the schematic σ is 0.339 % at most, at the cold corners, in the ``make test`` run of 2026-12-22 at 23:54 UTC (commit 2c72ebf).
       The ``area`` row comes with the layout.
   * - 4
     - high
     - The saturated switch cascodes the unit, so a cascode at the kit minimum length may leave
       the output resistance at 0.6 V above 2 MΩ at every corner (2.1 MΩ to 66 MΩ in the
       reviewers' runs), and a native cascode is already at its 0.5 um floor.
     - The fault stays planted even if it is not caught, and is then listed as a miss with its
       figure. The design is not weakened to expose it.
     - The ``cascode_l_min`` study ran on the unit slice on schematic netlists with the
       cascode at 0.15 um. The least output resistance stayed at 17.6 MΩ with the lvt switch
       and 5.1 MΩ with the native one, both at ff, 125 °C, so the 2 MΩ row is not expected to
       catch the fault. The ``[[fault]]`` entry of ``signoff/subdac.toml`` rebuilds the sub-DAC
       netlist with a 0.15 um cascode. Its ``rout`` stays at 17.7 MΩ or more (ff, 125 °C) on
       the schematic, so it is listed as a miss under ``subdac:faults:cascode_l_min`` (finding
       22).
   * - 5
     - medium
     - The output sense was written with the wrong sign. The units sink current, so
       V(outp) − V(outn) = (7 − 2k) × 10 mV, +70 mV at code 0.
     - One sense, stated once in the plan.
     - The sub-DAC's ``step`` bench reads +69.98 mV at code 0 and −69.98 mV at code 7 at tt on
       the schematic (``make test`` run of 2026-12-22 at 23:54 UTC, commit 2c72ebf). The Verilog-A comparison comes with the sub-DAC's views.
   * - 6
     - medium
     - A bare transistor cell with the kit ring off extracts its body onto an unnamed substrate
       node while the schematic ties it to a net, so LVS cannot match it.
     - Every transistor variant is signed off inside a wrapper that adds our p-tap ring and a
       labelled ``vsub`` pin, and its schematic wrapper has the same pin.
     - ``signoff run signoff/primitives.toml``: lvs passes on all six ``current_cell`` and five
       ``switch_pair`` wrappers and the three ``unit_array`` wrappers.
   * - 7
     - medium
     - A centroid tolerance of one grid step lets a unit displaced by one step through, because
       the centroid of the 32-segment array moves only 0.625 nm with it.
     - The centroid is compared exactly, as integer area-weighted sums in database units.
     - ``tests/test_layout_check.py`` in ``make test``: with every segment of one group of the
       4 × 8 case moved by 5 nm the group stays 4.375 nm off the array centroid and fails, and
       so do one segment moved in x or in y and two groups moved in opposite orders. The built
       arrays pass ``make layout-check``.
   * - 8
     - medium
     - A wildcard pending row let a met item fall back to SIGNOFF OPEN unnoticed, the layout
       check ran only inside a fault, and CI looked only for the words FAIL and ERROR.
     - CI fails on any non-zero exit and on a last line other than SIGNOFF PASS or SIGNOFF
       OPEN. The wildcard rows are replaced by one row for each unmet item.
     - ``tests/run`` (what ``make test`` and ``.ci/run`` call). ``signoff/pending`` has no
       wildcard row. The layout check is its own step of ``make test``, and it is the command
       of the ``guard_ring_broken`` fault, which signoff's faults check catches.
   * - 9
     - medium
     - A two-pole loop crossing at 50 MHz with 60° of margin needs about 22 ns to settle to
       0.2 %, so the amplifier's 8 ns row could not be met at the old crossover goal.
     - The crossover goal is at least 100 MHz, with about 70° of margin and the second pole
       above 2.7 times the crossover.
     - The amplifier's ``dmloop`` and ``step`` benches in Release 2.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 27 27

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 10
     - high
     - The sub-DAC is signed off into 1 kΩ and 50 fF, but no network between it and the
       residue amplifier was defined. A 1 kΩ termination into the 2 pF sampling capacitor has
       τ = 2 ns, about 12 ns to 0.2 %, and even a virtual ground with 2 pF on it takes 24 ns at
       100 MHz.
     - A stage-network study chooses the network before the sub-DAC's whole layout, against
       compliance, input common mode, a gain error within 0.2 % independent of g_m1, 60° of
       margin and a stated settling time.
     - The stage network report compares six networks with the sub-DAC's schematic and a
       two-pole amplifier model at the seven corners (``studies/stage-network/run.sh``) and
       chooses E: 1 kΩ terminations to 0.785 V whose voltage the 2 pF sampling capacitors take
       in the amplify phase, with the summing nodes reset to 0.9 V. The sub-DAC's
       ``step_stage`` bench runs E with five project stretch rows, all met on the schematic:
       settling 20.03 ns against 22 ns, DAC pins 0.683 V to 0.817 V, DAC gain 0.062 %, phase
       margin 102.2° (``.ci/run`` of 2026-12-23 at 01:38 UTC, commit 2197dba). At the
       1.14 V crossings every stretch row holds, the settling at 20.89 ns the closest.
   * - 11
     - high
     - On a perfectly matched amplifier supply ripple cancels at the differential output, so
       the PSRR row passes whatever the bias network does. With the PMOS source gates
       decoupled to ground and 1 % mismatch, about 37 dB is left against 50 dB.
     - PSRR is also measured on the 20 fixed-seed mismatch samples of ``cmrr``, every sample
       held to 50 dB.
     - The amplifier's ``psrr_mc`` project row, open in ``signoff/pending``.
   * - 12
     - medium
     - With ideal sources on every supply and ground pin, every end of the glitch bench's
       substrate network is a fixed voltage, so its resistance changes nothing, and the
       decoder cannot disturb the amplifier's supply.
     - Each supply and ground pin of the ``glitch`` and ``psrr`` benches is fed through a
       derived series resistance and inductance, with the substrate network joined on the
       chip side.
     - ``benches/subdac/supply_network.sp``, derived in the substrate network report: 2.5 Ω and
       2 nH a pin, six substrate resistances from Magic's 4.4 kΩ per square, and the deep
       n-well and n-well junctions from the kit's models. The ``glitch`` and ``psrr`` benches
       include it. ``tests/test_glitch_sensitivity.py`` runs ``glitch`` at ss, −40 °C with
       the substrate resistances at one and ten times (its run of 2026-12-23 at 00:37 UTC):
       1.2096 pV·s and 1.1897 pV·s, a change
       of 0.0199 pV·s against the half share of 0.0104 pV·s that it needs. The same test runs
       the bench on the network without its substrate and requires the check to fail there
       (change 0). ``tests/test_supply_network.py`` holds the junction capacitors within 3 %
       of the kit's diodes in an ``.ac`` run.
   * - 13
     - medium
     - The low supply was paired only with ff, 125 °C. At ss, −40 °C and 1.14 V a 2 um switch
       leaves about 0.36 V for the source and cascode, and the planned ``dc`` bench alone
       could pass on a current ratio.
     - The crossings add ss, −40 °C at 1.14 V, where the sub-DAC runs ``dc``, ``rout`` and
       ``step`` and the unit slice its ``rout``.
     - The ``cell`` bench of the primitive sign-off runs the sized cell under its 4 um switch at
       every corner with the supply at 1.14 V, in three binding rows. In the run noted in the
       README the switch source fell to 0.408 V at ss, −40 °C, and the least cascode margin was
       6.4 mV at ss, 125 °C, so the hot corner binds at the low supply. The unit slice ran at
       both crossings at 1.14 V, with the passives along with the process and against it. The
       lvt slice kept at least 60.4 MΩ and 76.8 mV of cascode margin there, with the switch
       source at 0.406 V at ss, −40 °C. At ss, 125 °C and 1.14 V its cascode margin is 5.2 mV,
       now a stretch row. The sub-DAC's ``dc``, ``rout`` and ``step`` ran at the same points
       on its schematic (``studies/subdac_crossings.toml``, outside CI). Every row held, the
       closest being the settling at ss, −40 °C and 1.14 V, 3.56 ns against 4 ns, after the
       driver pull-up went from 2.0 um to 2.4 um (4.07 ns before). The sub-DAC schematic report
       gives the figures.

Review of the stage-network change
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 27 27

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 14
     - high
     - In a resistive-feedback stage the summing nodes follow the output common mode, about
       0.565 V, which is under the DAC's 0.6 V compliance and leaves the NMOS input pair no
       room for a tail.
     - That network was withdrawn. The study must keep the DAC in compliance and the input
       pair's tail in saturation at every corner.
     - Network D of the stage network report reproduces the case: summing nodes at a common
       mode of 0.565 V with one side at 0.553 V, the input device's source at −42 mV to
       80 mV, and the DAC pins dipping to 0.497 V. The chosen network E keeps the DAC pins at
       0.683 V or more and leaves the input pair's tail 44.6 mV over V_Dsat + 50 mV at
       ss, −40 °C. ``step_stage`` holds ``dac_min_v`` and ``dac_max_v`` as stretch rows.
   * - 15
     - high
     - A folded cascode has a current output, so a resistive-feedback stage has a
       transresistance of R_f − 1/g_m1, 655 Ω instead of 1 kΩ, spreading with g_m1. A bench
       that settles to its own final value does not see the error.
     - The study must hold the DAC-path gain within 0.2 % of ideal, independent of g_m1.
     - Network D of the stage network report gives a 91.6 mV step for 140 mV, 654 Ω of
       transresistance, and 507 Ω to 735 Ω with g_m1 at 0.7 and 1.3 times. In E the DAC step
       is held to an input step of the same size through the same loop, within 0.062 % at
       every corner and between −0.031 % and −0.026 % over the g_m1 range.
       ``step_stage`` holds ``dac_gain_error_pct`` as a stretch row.
   * - 16
     - medium
     - The margin rule was tied to the gain-of-4 bench loop. In a resistive network the
       feedback factor rises to 0.5 to 1, and the same amplifier crossed at 267 MHz with 34°.
     - The second-pole rule follows the crossover of the chosen network, and the amplifier's
       loop is run in that network.
     - In the stage network report the same two-pole model crosses at 82.5 MHz with 73° in
       the gain-of-4 bench loop and at 157 MHz with 102° in E, whose termination behind the
       sampling capacitors adds phase lead above 80 MHz (331 MHz with 21° in the resistive
       network D, against 267 MHz with 34° in the finding). The model's second pole of
       270 MHz is enough in E at 1.3 times g_m1 (91°). ``step_stage`` holds the margin as a
       stretch row. The amplifier's own loop in E comes with Release 2.
   * - 17
     - high
     - The mismatch PSRR row run as the decoder-toggling transient is 140 runs of 30 s to 53 s,
       beyond the CI budget on two cores.
     - Mismatch samples run as a small-signal ``.ac`` from the supply with the decoder held.
       The transient stays on the nominal circuit for the locked row.
     - The amplifier's ``psrr_mc`` project row, open in ``signoff/pending``.

Review of the rings, sub-DAC schematic and stage-network work
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 27 27

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 18
     - high
     - The sub-DAC has one reference pin, so the cascode bias current comes through a mirror.
       At 2.5 uA through the 1 um / 1.9 um diode the cascode gate falls 0.17 V to 0.24 V, the
       source device is left with 0.09 V to 0.12 V, and the least r_out drops to 3.8 MΩ. A
       mirror 12 % low uses up the source margin at ff, −40 °C even at 10 uA.
     - The bias branch runs at the full 10 uA: an NMOS copy of the reference, a
       ``pfet_01v8_lvt`` mirror from ``avdd`` and the diode, which the sizing script scales
       with the branch current. The block draws about 100 uA.
     - ``tests/test_sizing.tcl`` (half the branch current halves the diode's width). The
       sub-DAC's ``dc`` bench holds the source and cascode margins of a unit as project rows
       at every corner: least 21.9 mV (ff, −40 °C) and 58.9 mV (ss, 125 °C) on the schematic,
       supply current 101.1 uA at most (``make test`` run of 2026-12-22 at 23:54 UTC, commit 2c72ebf). The diode gets 9.77 uA to 10.11 uA. The unit
       slice now runs with the copy and mirror: least source margin 22.3 mV, least r_out
       48.2 MΩ.
   * - 19
     - medium
     - The plan's matching area of 270 um² a unit was an arithmetic slip: (11.3 /V × 5.46 mV·um /
       0.35 %)² is 311 um². The drawn array is 9,467 um², 63 % of the area stretch row, and with
       the deep n-well ring, the 4.5 um spacing to the decoder's n-well, the decoder row, the
       cascode and switch rows, about 16 shielded routes and the outer ring the block comes to
       about 15,900 um². The INL and DNL stretch rows need σ near 0.22 %, about 2.5 times the
       gate area.
     - The deep n-well's overhead is given as drawn, and the floorplan is estimated from drawn
       pieces before the sub-DAC is laid out.
     - The rings-and-routes report gives the enclosure's steps from the ring width and its
       overhead as drawn: 2.19 um a side over a 0.5 um p-tap wrapper, 2.69 um a side with 1 um
       rings, and the decoder's n-well 2.97 um beyond the outer ring. The sub-DAC array drawn in
       the enclosure with 0.5 um rings is signed off at 10,191 um², 68 % of the row. ``tests/test_generators.tcl`` holds the
       steps (``deep_nwell_steps``). The sub-DAC schematic report works out the INL and DNL
       trade with ``studies/subdac_matching.tcl``: σ of 0.223 % a unit at the median of the
       worst of 40 samples, 778 um² a unit at the sized W/L = 2 or 421 um² near W/L = 1 under
       a native switch. On the schematic the worst INL is 0.0110 LSB and DNL 0.0095 LSB
       (``make test`` run of 2026-12-22 at 23:54 UTC, commit 2c72ebf). Both stretch rows stay open in ``signoff/pending`` with those figures.
   * - 20
     - medium
     - Magic couples two wires on one metal only across empty space, so a shielded route's
       coupling to an aggressor beside it extracts as about zero, and a ratio of shielded to
       unshielded coupling divides by zero.
     - The route bench prints capacitances in aF. Its row is a maximum on the shielded
       same-layer coupling, which a missing shield fails, and the crossing coupling is reported
       as it is.
     - The ``coupling`` bench and the ``route_shielded_side_coupling`` row (at most 20 aF) of the
       primitive sign-off: 1.22 aF shielded against 1,763.3 aF bare at every corner in the
       ``make test`` run of 2026-12-22 at 23:16 UTC. The
       ``shield_missing`` fault fails the row at 1,763.3 aF. ``tests/test_coupling.py`` holds the
       bare figure within 5 % of the hand value from the tech file's sidewall rule (1,760.6 aF).
   * - 21
     - medium
     - A glitch taken as the integral of v − v_final from the code edge reads about 19 pV·s for
       a perfect 20 mV step behind 0.85 ns of decoder, four times the 5 pV·s row, and follows
       the decoder's delay rather than the substrate. A test on a bare pulse cannot see this,
       and a tenfold test that asks only for some change can hardly fail.
     - The glitch is the area of the differential output outside the band between its initial
       and final levels (``benches/subdac/glitch.ctl``). The tenfold run must move the figure
       by at least half the substrate-borne share that the substrate network report works out.
     - ``tests/test_glitch_script.py`` (31 cases): a delayed RC step reads under 1e-15 pV·s
       where the drift integral reads 9.0 pV·s, pulses of known area above, below and on a
       falling step read their area within 1 %, a dip inside the band reads zero, cases at
       5.05 and 4.95 pV·s read on their sides of the row, and garbled inputs print an error.
       ``tests/test_glitch_sensitivity.py`` holds the tenfold run to half the share (finding
       12). On the schematic the glitch is 1.21 pV·s at most (ss, −40 °C), of which the
       substrate carries 0.021 pV·s (``signoff sim`` runs of 2026-12-23 at 00:26 UTC).
   * - 22
     - medium
     - signoff reads a fault's miss only under its own key, ``subdac:faults:cascode_l_min``.
       Listed as ``pantile:fault:cascode_l_min``, the expected miss would end the sub-DAC run
       SIGNOFF FAIL.
     - The pending list carries ``subdac:faults:cascode_l_min`` with its figure, and the
       project row has left.
     - ``signoff run signoff/subdac.toml`` ends SIGNOFF OPEN with the fault listed, in the
       ``make test`` run of 2026-12-22 at 23:54 UTC (commit 2c72ebf). Until the layout exists signoff reports that the ``rout`` row fails without the
       fault too, so the fault cannot be judged yet.

Review of the sub-DAC layout plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 27 27

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 23
     - high
     - The kit's ``sky130_fd_sc_hd__tapvpwrvgnd_1`` holds a solid p-tap and a solid n-tap with
       no hole, so a decoder row tied by kit tap cells fails the layout check's ring rule on a
       clean block, and the block's ``guard_ring_broken`` entry can catch nothing. The
       ``make layout-check`` target reads only the wrappers, so a core or block entry that
       reuses it proves nothing about the core or block.
     - The row sits in a closed n-tap ring on ``dvdd`` whose well band meets the row's n-well,
       inside the outer p-tap ring on ``dvss``. Closed rings alone did not do: the kit's Magic
       rule LU.2 does not carry a p-tap's reach across the ring's well band, and the first block
       failed it at 103 places. A kit tap cell now stands against each decoder gate, and the
       layout check learns from the cell hierarchy that the taps of the kit's tap cells are ties,
       which count for the latch-up distance and never as rings. An NMOS in the substrate may
       sit inside an n-tap ring's band. The core and block entries read their own GDS alone
       (``make core-layout-check``, ``make block-layout-check``).
     - ``tests/test_layout_check.py`` (65 cases): the row with two kit tap cells passes, the same
       taps drawn flat in the top cell or in a cell of ours named like the kit's fail with
       "guard ring open", and the row's NMOS in n-well or over deep n-well fail. In the
       ``signoff run signoff/subdac.toml`` of 2026-12-23 at 08:32 UTC the block passes drc
       with Magic's full rules, and ``guard_ring_broken`` is caught by ``make block-layout-check``
       with "guard ring open".
   * - 24
     - high
     - The centroid check took every diffusion in the file as an array segment. Beside a switch
       pair and a current cell, the pair's diffusions failed with "no drain label" and the
       cell's ``d`` became a ninth group that moved the centroid, so all eight real groups
       failed.
     - The check finds the one cell named ``unit_array_*`` and judges only the diffusions and
       labels inside it; a file with none or with two fails. Each device is now also judged by
       the innermost ring around it, which the core's PMOS mirror in the isolated p-well needs.
     - ``tests/test_layout_check.py`` (48 cases): the array beside devices labelled ``d``,
       ``d8``, ``d0``, ``outp`` and ``q0`` passes, the same with one segment moved one step
       fails all eight groups, and files with no array, two arrays or an empty array fail. The
       core's centroid is exact, (58.185, 27.93) um for every group, in the ``make test`` step
       "core layout check".
   * - 25
     - high
     - The ``cascode_l_min`` entry built with ``make subdac-netlist``, which exports the schematic
       alone, so once the block had a layout the fault's copy would keep the sized cascodes in the
       GDS against short ones in the schematic, and lvs or an unpatched ``rout`` would be judged.
     - The entry builds with ``make views``, layouts and netlists both. The patch as first written
       drew the cascodes at 0.15 um, under the 0.35 um that the generators accept for
       ``nfet_01v8_lvt``, and its build stopped there, so it now draws them at 0.35 um. Its first
       build showed the core assembler shorting ``vcas`` to ``iref`` at that length, which is
       mended.
     - The fault run of ``signoff run signoff/subdac.toml`` at 08:32 UTC: the fault's extracted
       netlist holds the sixteen cascode fingers at w = 4, l = 0.35, lvs passes, and ``rout``
       holds at 47.5 MOhm at ff_hot against the 2 MOhm row, so the fault catches nothing and
       ``subdac:faults:cascode_l_min`` stays in ``signoff/pending`` with that figure.
   * - 26
     - medium
     - signoff extracts the wiring once at Magic's nominal coefficients, so the passive corners
       of a crossing cannot reach the block's wires. The sub-DAC's two passive settings at ss,
       −40 °C, 1.14 V read the same settling, and the kit's extraction tables spread metal
       resistance and ground capacitance by tens of percent.
     - ``studies/scale_wiring.py`` writes copies of the extracted netlist with every wire R and C
       scaled by the kit's OpenRCX max/nom or min/nom ratio, bounded over li1 to met3 because an
       element carries no layer (R × 1.3281 and C × 1.4275 at max, R × 0.8085 and C × 0.8117 at
       min), devices untouched. ``make wiring-crossings`` runs the extracted block's benches on
       ``studies/subdac_wiring_crossings.toml`` at ss, −40 °C and ff, 125 °C, 1.14 V, with the
       wiring at nominal, max and min. The settling miss it found first (4.19 ns at ss_cold in the
       sign-off itself) is mended by a one-stage decoder on lines 3 to 6. The miss at 1.14 V is
       not mended.
     - ``tests/test_scale_wiring.py`` (24 cases) in ``make test``. The wiring crossings of
       12:54 to 13:09 UTC on commit ae3b865: settling at ss, −40 °C, 1.14 V reads 4.70, 5.54 and
       4.32 ns at nominal, max and min wiring, listed as ``subdac-crossings:spec:settling``, and
       every other row holds. The sign-off of 12:45 UTC on commit 37cce88 meets settling at all
       seven corners (2.83 ns at ss_cold).
   * - 27
     - low
     - In the extracted block the deep n-well's junction to the substrate lands on ``dvss`` at the
       pin, bypassing the lumped substrate resistances, and the tenfold test moved the glitch
       through the die taps rather than the decoder-to-enclosure path.
     - The benches leave out the lumped junctions that the extraction supplies (all three, with
       ``lumped_junctions`` 1 on the schematic only), and the tenfold test scales only the four
       decoder-to-enclosure resistances. The substrate network report lists which parts stay
       lumped. The substrate-borne share is measured on the schematic network.
     - ``tests/test_glitch_sensitivity.py`` in the ``.ci/run`` of 2026-12-23 from 08:44 UTC on a
       clean clone of commit 20ec3d5: on the schematic network the glitch moves from 1.2018 to
       1.2296 pV·s at ss, −40 °C against the 0.0104 pV·s needed, and on the extracted block from
       1.7995 to 1.7994 pV·s, which the test prints as a listed miss.
       ``tests/test_supply_network.py`` checks that the parameter removes exactly the three
       junctions.

Review of the unit resize plan
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 27 27

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 28
     - high
     - A unit near W/L = 1 under a native switch needs the cascode gate near 1 V for its source
       margin, which leaves the 16 um / 2 um PMOS mirror 0.19 V at 1.2 V and 0.13 V at 1.14 V
       against its 0.245 V saturation voltage. The mirror then gives 8.3 uA and 7.6 uA instead of
       10 uA, and PSRR would fall to about 36 dB against the 40 dB row.
     - The sizing script feeds each candidate bias diode from a mirror output device, as in the
       block, and takes the smallest of four mirrors (16 um to 64 um at 2 um) that keeps 20 mV
       over its saturation voltage at the seven corners and the three 1.14 V crossings; both
       native candidates take 32 um / 2 um. The ``dc`` bench reads the mirror output's headroom
       from a replica at its own terminal voltages, as the row ``unit_margin_mirror`` (at least
       0 mV). A diode fed from an ideal 10 uA put the cascode gate 14 mV high at ss, 125 °C.
     - ``tests/test_sizing.tcl`` (the mirror cases, the gate that follows the mirror), the
       ``unit_margin_mirror`` row in ``signoff run signoff/subdac.toml``, and each candidate's
       PSRR at ss and ff, 125 °C, at 1.2 V and 1.14 V in the resize report, "Candidates on the
       schematic".
       With the 32 um mirror the native candidates read 52.6 dB and 54.5 dB at ss, 125 °C and
       1.2 V, 46.9 dB and 48.8 dB at 1.14 V; the lvt candidate keeps the 16 um mirror and reads
       45.8 dB and 40.5 dB. Today's block reads 39.4 dB at ss, 125 °C and 1.14 V on its schematic,
       a point that no configuration runs (the crossings run −40 °C for ss).
   * - 29
     - high
     - signoff's models for ``nfet_01v8_lvt`` end at L = 20.2 um, and the σ that the rows need asks
       for about 22 um of length at any W/L, so no single device reaches it.
     - The sizing script refuses a device longer than 20 um and draws a longer unit as two devices
       in series in every segment (``--series 2``). ``unit_array`` draws such a segment as one
       two-finger device whose middle diffusion joins nothing, the schematic as two devices
       through an inner net of their own, and the core's schematic the copy likewise. The ``dc``
       bench's source replica follows (``sizing/replicas.tcl``). The core generator still draws
       the copy as one device, which the layout issue mends.
     - ``tests/test_sizing.tcl`` (20.05 um refused, the same length accepted in series, 20.1 um
       a device refused), the generator tests (a series array's columns, three in series
       refused), the netlist tests (series arrays and the series copy), and the small series
       array ``unit_array_lvt_w0p84_l0p5_f1_g2_0110_s2_wrap`` in the primitive sign-off, clean in
       drc and lvs and on a common centroid in ``make layout-check``.
   * - 30
     - medium
     - The fitted equations took the native switch's drop as 13 mV, where it drops 24 mV at ss,
       125 °C, so the W/L = 0.7 candidate's cascode margin is −42 mV and not +11 mV.
     - The script takes every switch's drop from the swept stack at each point, not from fits.
       W/L = 0.7 is not a candidate. The same sweep found that the 0.5 um native switch also fails
       the output resistance row: its off side leaks enough at ff, 125 °C that one unit gave
       1.99 MOhm at 1.14 V on the block's schematic. The stack now carries the off switches, the
       script keeps 4 MOhm (twice the row) and offers the native switch at 0.9 um, which both
       native candidates take.
     - The candidates table of the resize report; the sizing script's margins against the ``dc``
       bench on each candidate's schematic at ss, 125 °C (within 10 %, the resize report,
       "Sizing"); ``tests/test_sizing.tcl`` (the output resistance just under 4 MOhm refused).
   * - 31
     - high
     - At σ = 0.183 % and W/L = 1 the block comes to about 16,200 um² to 16,700 um² even with a
       bare outer ring and a quarter-size copy, so the area row is lost.
     - The design target is σ ≤ 0.209 % at ff, −40 °C. ``studies/inl_yield.tcl`` draws iid units
       through the bench's INL and DNL arithmetic: at 0.209 % a sample meets both rows with
       98.93 % probability (99 % needs 0.208 %), and all 40 samples of a corner with 65 %. The
       resize report estimates each candidate's block from measured arrays.
     - ``tests/test_inl_yield.tcl`` (55 cases, among them the bench's own script under ngspice on
       five fixed samples); the floorplan estimates and the model's figure against each
       candidate's 40 samples in the resize report.
       The two candidates at 0.209 % come to about 15,800 um² by the estimate, and the unit of
       one 20 um device (0.226 %) to 14,137 um²; that one is chosen, and it meets INL and DNL
       over the 40 samples on its schematic (0.0069 LSB and 0.0063 LSB at most).
   * - 32
     - high
     - The extracted block's sign-off spends 5,245 s of simulation, 3,913 s of it in the 280
       ``mc`` runs, whose operating points fall back to gmin stepping at seven of the eight codes.
       A clean-clone run on two cores took 43 min 31 s at the review (the sub-DAC sign-off
       1,969 s of it) against the hour that CI may take, and the resize and the amplifier add
       runs.
     - In ngspice's HSPICE mode, which signoff uses for the kit, every operating point and every
       dc point is solved cold, so no solution can be carried from code to code, and no fixed
       node set suits every code (the layout report, "Operating points"). The ``mc`` and ``dc``
       benches skip the direct attempt and step gmin by 30, the ``rout`` bench steps gmin by 30,
       and the core's ``core_mc`` does as ``mc``. ``mc`` sweeps the code so that each current
       keeps full precision. The 10 ps and 20 ps transient steps stay, because 40 ps moved the
       stage settling by 4.7 ps. Samples, corners, rows, limits, tolerances and the extracted
       netlist are unchanged. The resize found that gmin stepping from the start ends on wrong operating
       points at some codes of the native candidates' schematics and ran those with the direct
       attempt first, which is too slow for CI on the extracted block (the layout report,
       "Operating points").
     - Clean-clone ``.ci/run`` on two cores with HOME empty: commit 254e60f from 22:30 UTC on
       2026-12-23 (``taskset -c 0,1``, beside the next run) took 71 min 58 s, the sub-DAC
       sign-off 3,660 s; commit af77892 from 23:06 UTC (``taskset -c 2,3``) 51 min 12 s and
       2,464 s; commit f83f375 from 00:24 UTC on 2026-12-24 (``taskset -c 0,1``, beside one ngspice run) passed
       in 38 min 42 s, the sub-DAC sign-off 1,912 s. The 30 minutes are not reached; the layout
       report's "Run time" says where the time goes. ``checks/compare_runs.py`` (tested by
       ``tests/test_compare_runs.py``, 17 cases) found the other benches' figures between
       254e60f and f83f375 within their tolerances (``dc`` within 0.014 of it, every other one
       unchanged), and in ``mc`` moves of up to 0.052 % that tight-tolerance
       reruns trace to unconverged and six-digit figures of the runs before (the layout report,
       "The figures before and after").

Finding on the code pins' drive
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 27 27

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 33
     - medium
     - A kit ``buf_4`` on each bit misses settling at ss, −40 °C after extraction;
       skew between the bits adds glitch.
     - The pin table asks for ``buf_8`` or stronger.
     - No bench; ``step`` and ``glitch`` use ideal edges.
