# Stage network

The stage joins the sub-DAC's current outputs to the residue amplifier through a switched-capacitor
network. We choose network E below. Each DAC output is terminated by 1 kΩ to 0.785 V at all
times, the 2 pF sampling capacitors take the input in the sample phase and the opposite DAC output
in the amplify phase, and the summing nodes are reset to 0.9 V. At every corner it keeps the DAC
outputs between 0.68 V and 0.82 V, holds the DAC path within 0.062 % of the input path, leaves
102° of phase margin and gives the input pair's tail at least 44.6 mV above V_Dsat + 50 mV. The price
is settling. The DAC's charge reaches the sampling capacitors through a 2 ns RC (1 kΩ × 2 pF) ahead
of the amplifier, so the residue of a 0-to-7 step needs 20.0 ns to reach 0.2 % at ss, −40 °C.

Every figure comes from the study run `studies/stage-network/run.sh` started on 2026-12-23 at
01:28 UTC (411 s), collected in `studies/stage-network/results.csv`, unless the text names another
run. It repeats, to every printed digit, a run of 01:05 UTC made before the shared parts of the decks
moved to `benches/subdac/`. It ran `signoff sim studies/stage-network/candidates.toml BENCH` on the sub-DAC's schematic
netlist at the seven corners at 1.2 V, and each bench again at tt with g_m1 scaled by 0.7 and 1.3.

## Networks

| Network | Bench | Circuit |
|---|---|---|
| A | `termination` with `vterm=0.75`, `vreset=0.75` | 1 kΩ from each DAC output to 0.75 V at all times. Sample phase: sampling capacitor Cs on the input, summing node reset to 0.75 V, amplifier outputs at 0.6 V. Amplify phase: Cs on the DAC output |
| E | `termination`, the sub-DAC's `step_stage` bench | A with its terminations at 0.785 V, so that the DAC outputs centre on the input's 0.75 V, and the summing nodes reset to 0.9 V |
| B | `dac_capacitor` | a DAC capacitor Cd of 1 pF a side, DAC outputs on 2 kΩ to 0.82 V. Sample phase: Cs on the input, Cd on 0.82 V. Amplify phase: Cs on 0.75 V, Cd on the DAC output |
| C | `timed_charge` | Cs as in B. The DAC outputs sit on a 1 kΩ dump to 0.75 V and go onto the summing nodes for 2.0 ns (2 pF × 140 mV / 140 uA), 4 ns after the code edge |
| C100 | `timed_charge` with `rdump=100` | C with a 100 Ω dump |
| D | `resistive` | 1 kΩ from each amplifier output to its summing node, the DAC outputs on the summing nodes, no capacitors and no reset (the network of findings 14 and 15 of the design review) |

A, B, C and E share 0.5 pF of feedback and 0.5 pF of load on each side. Each side takes the opposite
DAC output (`outn` on the side of `res_p`), so that the differential residue is
4 × (vin + V(outp) − V(outn)). Code 0 with vin = 0 gives +280 mV, and code k subtracts
(2k − 7) × 10 mV from the input, as the comparators expect.

## Testbench

The decks of B, C and D are in `studies/stage-network/`. A and E run the sub-DAC's `step_stage`
bench (`benches/subdac/step_stage.sp`), which the study's configuration names `termination`. The
clock, the capacitive parts, the amplifier model and the figures script are shared from
`benches/subdac/` (`stage_clock.inc`, `stage_capacitive.inc`, `stage_amplifier.sp`,
`stage_figures.ctl`). Each deck runs four cycles of a 6 ns sample phase and a 24 ns
amplify phase with 0.25 ns between the phases (122 ns in all). The codes are 0, 7, 0 and 0, switched
on all three bits with 50 ps edges at the start of each amplify phase. The input is 0, 0, 0 and then
−140 mV, so cycles 3 and 4 give an input step of the same size as the DAC's 0-to-7 step. Supplies,
`iref` and the corner parameters are as in the sub-DAC's `step` bench.

The amplifier (`stage_amplifier.sp`) is a fully differential g_m model. Its input pair gives ±g_m1 v_id / 2
a side with g_m1 = 2.9 mS. The current passes a node of 1 kΩ and 0.589 pF (the 270 MHz pole) and
reaches the output with unity gain. Each output has 345 kΩ (A0 = 1000) and 0.1 pF of its own, and an
ideal common-mode feedback holds the output common mode at 0.6 V. The 0.16 pF input capacitance of a
100 um input device sits on each summing node outside the model, so that the loop break at the
model's inputs leaves it on the network side. `gm_scale` scales g_m1 only, so A0 follows it. In the
gain-of-4 bench loop (2 pF to ground, 0.5 pF of feedback and 0.5 pF of load a side) the model
crosses at 82.5 MHz with 73.3° (a small ngspice deck, 2026-12-23 01:02 UTC), against 93 MHz and 71°
in the plan's Release 2 section. The plan's 0.9 pF of effective load seems to leave out the model's
own 0.1 pF, which makes 1.0 pF here.

The switches are 10 Ω conductances made of B sources. Note that an `sw` element of the ngspice-45
on this machine stays open in an `.ac` analysis whatever its control, so it cannot hold the amplify
phase for the loop gain. The loop gain is an `.ac` run after the transient, with the clock and code
at their dc values (amplify phase, code 0, and in C the charge window closed so that the DAC sits on
the summing nodes) and the injection source between each summing node and the model's input. The
floating summing nodes are biased for it by 1 kH inductors to their reset voltage, which pass under
1 pA in a cycle.

| Figure | Meaning |
|---|---|
| `stage_settle_ns` | from the 50 % point of the code edge into cycles 2 and 3 until the residue stays within 0.2 % of full scale (the 0-to-7 step), by the sub-DAC's `settle.ctl` |
| `dac_min_v`, `dac_max_v` | least and greatest voltage on the sub-DAC's own pins after the first clock edge |
| `dac_gain_error_pct` | 100 × \|(r2 − r1) / (r4 − r3) − 1\|, rN the residue at the end of amplify phase N. For D, the DAC step against the ideal 1 kΩ × −140 uA |
| `phase_margin_deg`, `crossover_mhz` | loop gain of the amplifier in the amplify-phase network |
| `summing_min_v` | least summing-node voltage in the amplify phases, either side |
| `input_current_peak_ua` | greatest input-pair current a side, g_m1 v_id / 2 |
| `tail_margin_mv` | source of the input device, with its gate at `summing_min_v`, less the tail's V_Dsat + 50 mV |

The input pair (`input_pair.sp`) runs directly in ngspice with the kit's combined library (sections
tt, ss and ff, which leave resistors and capacitors nominal, and this deck has none). The input
device is a `nfet_01v8_lvt` of 100 um / 0.35 um in ten fingers at 150 uA with its drain at 0.9 V and
its body on `avss`, and a copy with its body on its source is reported as well. The tail is a
`nfet_01v8_lvt` of 36 um / 0.5 um in four fingers, diode-connected at 300 uA, whose V_Dsat is
0.153 V at tt (0.119 V to 0.200 V over the corners).

We run the transient at a 10 ps step. At tt against a 2 ps step (copies of the study's tt decks of
`termination` and `timed_charge`, direct ngspice, 2026-12-23 00:59 UTC) the settling moved by
1.2 ps, the gain error by 0.0003 percentage points and the residues by 1 uV. The peaks read lower at 10 ps: 2.8 mV
on `dac_max_v` of A (0.815 V against 0.818 V) and 5 % on the pair current (93.7 uA against
98.5 uA). A run at one corner takes about 15 s at 10 ps and 70 s at 2 ps. The charge window of C
has 1 ps edges, because with 50 ps edges the two steps differed by 0.2 % of its charge (a trial
on an earlier form of the deck, 2026-12-23 00:33 UTC).

## Results

Worst corner of each network, g_m1 nominal. The g_m1 row is at tt.

| Requirement | A | E | B | C | C100 | D |
|---|---|---|---|---|---|---|
| DAC outputs 0.6 V to 0.9 V | 0.668 V to 0.816 V, pass | 0.683 V to 0.817 V, pass | 0.680 V to 0.870 V, pass | 0.637 V to 0.805 V, pass | 0.702 V to 0.757 V, pass | 0.497 V (tt, −40 °C), fail |
| Tail keeps V_Dsat + 50 mV | −104.5 mV (ss, −40 °C), fail | +44.6 mV (ss, −40 °C), pass | −106.9 mV (ss, 125 °C), fail | −107.9 mV (ss, 125 °C), fail | −107.9 mV (ss, 125 °C), fail | −268.0 mV (ss, −40 °C), fail |
| DAC gain within 0.2 % | 0.062 % (ss, −40 °C), pass | 0.062 % (ss, −40 °C), pass | 0.123 % (ss, −40 °C), pass | 1.244 % (ff, 125 °C), fail | 1.101 % (ff, 125 °C), fail | 34.59 %, fail |
| Gain independent of g_m1 (×0.7 to ×1.3) | −0.031 % to −0.026 %, pass | −0.031 % to −0.026 %, pass | −0.267 % to −0.051 %, fail | 0.608 % to 0.697 %, fail | −0.657 % to −0.572 %, fail | −49.4 % to −26.6 %, fail |
| Phase margin at least 60° | 101.9°, pass | 102.2°, pass | 85.7°, pass | 74.0°, pass | 74.0°, pass | 20.7°, fail |
| Settling to 0.2 % | 20.03 ns (ss, −40 °C) | 20.03 ns (ss, −40 °C) | 20.17 ns (ss, −40 °C) | 10.83 ns | 10.84 ns | 17.12 ns (ss, −40 °C) |
| Settling at ×0.7 g_m1 | 21.20 ns | 21.20 ns | not settled in 24 ns | 16.11 ns | 16.12 ns | 13.39 ns (not settled at ×1.3) |

In A, B, C and E the residue is reset in every sample phase, so the settling time is a settling from
reset to the final value, not from the previous residue. In D the residue steps from the previous
code's value. A settling time of "not settled" means that `settle.ctl` found the residue outside the
band in the last tenth of the amplify phase and printed an error.

The gain figure of C in simulation holds T and Cs exact. In silicon the charge is iref × T, and the
gain follows T and the absolute value of Cs against iref, which the input path does not share, so
C needs T held to 4 ps and Cs against iref to 0.2 %, or a trim.

### Corners

Settling to 0.2 % (ns), the slower of the two steps:

| Corner | A | E | B | C | C100 | D |
|---|---|---|---|---|---|---|
| tt | 19.24 | 19.24 | 19.41 | 10.83 | 10.84 | 16.77 |
| tt, −40 °C | 19.46 | 19.46 | 19.61 | 10.83 | 10.84 | 16.72 |
| tt, 125 °C | 19.15 | 19.13 | 19.35 | 10.82 | 10.83 | 16.84 |
| ss, −40 °C | 20.03 | 20.03 | 20.17 | 10.83 | 10.84 | 17.12 |
| ss, 125 °C | 19.33 | 19.32 | 19.51 | 10.83 | 10.83 | 16.89 |
| ff, −40 °C | 19.17 | 19.17 | 19.32 | 10.83 | 10.84 | 16.61 |
| ff, 125 °C | 19.05 | 19.02 | 19.27 | 10.82 | 10.83 | 16.80 |

Least and greatest DAC pin voltage (V):

| Corner | A | E | B | C | C100 | D |
|---|---|---|---|---|---|---|
| tt | 0.668 / 0.815 | 0.683 / 0.817 | 0.680 / 0.869 | 0.645 / 0.795 | 0.702 / 0.756 | 0.505 / 0.622 |
| tt, −40 °C | 0.668 / 0.816 | 0.683 / 0.817 | 0.680 / 0.870 | 0.639 / 0.792 | 0.702 / 0.755 | 0.497 / 0.623 |
| tt, 125 °C | 0.668 / 0.815 | 0.683 / 0.817 | 0.680 / 0.869 | 0.653 / 0.793 | 0.702 / 0.756 | 0.509 / 0.622 |
| ss, −40 °C | 0.668 / 0.816 | 0.683 / 0.817 | 0.680 / 0.870 | 0.641 / 0.778 | 0.702 / 0.753 | 0.498 / 0.622 |
| ss, 125 °C | 0.668 / 0.815 | 0.683 / 0.817 | 0.680 / 0.869 | 0.654 / 0.779 | 0.702 / 0.753 | 0.507 / 0.621 |
| ff, −40 °C | 0.668 / 0.815 | 0.683 / 0.817 | 0.680 / 0.870 | 0.637 / 0.805 | 0.702 / 0.757 | 0.503 / 0.623 |
| ff, 125 °C | 0.668 / 0.815 | 0.683 / 0.817 | 0.680 / 0.868 | 0.653 / 0.802 | 0.703 / 0.757 | 0.509 / 0.622 |

Signed DAC gain error (%):

| Corner | A | E | B | C | C100 | D |
|---|---|---|---|---|---|---|
| tt | −0.027 | −0.027 | −0.089 | 0.624 | −0.643 | −34.58 |
| tt, −40 °C | −0.047 | −0.046 | −0.108 | 0.497 | −0.608 | −34.58 |
| tt, 125 °C | −0.014 | −0.013 | −0.079 | 1.029 | −0.927 | −34.58 |
| ss, −40 °C | −0.062 | −0.062 | −0.123 | 0.464 | −0.624 | −34.59 |
| ss, 125 °C | −0.028 | −0.027 | −0.091 | 0.874 | −0.823 | −34.59 |
| ff, −40 °C | −0.036 | −0.035 | −0.097 | 0.537 | −0.604 | −34.58 |
| ff, 125 °C | −0.002 | −0.000 | −0.068 | 1.244 | −1.101 | −34.57 |

Phase margin (°) and crossover (MHz):

| Corner | A | E | B | C | C100 | D |
|---|---|---|---|---|---|---|
| tt | 102.6 / 157 | 102.7 / 157 | 85.9 / 67 | 74.0 / 82 | 74.0 / 82 | 20.9 / 331 |
| tt, −40 °C | 102.8 / 157 | 102.9 / 157 | 85.9 / 67 | 74.0 / 82 | 74.0 / 82 | 20.7 / 336 |
| tt, 125 °C | 102.1 / 157 | 102.4 / 157 | 85.8 / 67 | 74.0 / 81 | 74.0 / 81 | 21.8 / 324 |
| ss, −40 °C | 102.9 / 157 | 102.9 / 157 | 85.9 / 67 | 74.0 / 82 | 74.0 / 82 | 20.7 / 339 |
| ss, 125 °C | 102.3 / 157 | 102.5 / 157 | 85.8 / 67 | 74.0 / 81 | 74.0 / 81 | 22.0 / 325 |
| ff, −40 °C | 102.7 / 157 | 102.9 / 157 | 85.9 / 67 | 74.0 / 82 | 74.0 / 82 | 20.8 / 333 |
| ff, 125 °C | 101.9 / 157 | 102.2 / 157 | 85.7 / 67 | 74.0 / 81 | 74.0 / 81 | 21.6 / 324 |

Least summing-node voltage in the amplify phases (V) and tail margin (mV):

| Corner | A | E | B | C | C100 | D |
|---|---|---|---|---|---|---|
| tt | 0.702 / −72.8 | 0.876 / 75.1 | 0.693 / −80.9 | 0.692 / −81.8 | 0.692 / −81.8 | 0.505 / −239.1 |
| tt, −40 °C | 0.699 / −77.5 | 0.873 / 70.5 | 0.693 / −82.5 | 0.692 / −83.3 | 0.692 / −83.3 | 0.497 / −246.2 |
| tt, 125 °C | 0.704 / −73.1 | 0.877 / 74.5 | 0.693 / −82.5 | 0.692 / −83.5 | 0.692 / −83.5 | 0.509 / −238.3 |
| ss, −40 °C | 0.694 / −104.5 | 0.869 / 44.6 | 0.693 / −105.3 | 0.692 / −106.1 | 0.692 / −106.1 | 0.498 / −268.0 |
| ss, 125 °C | 0.701 / −100.0 | 0.875 / 48.1 | 0.693 / −106.9 | 0.692 / −107.9 | 0.692 / −107.9 | 0.507 / −263.8 |
| ff, −40 °C | 0.703 / −51.1 | 0.876 / 96.4 | 0.693 / −59.9 | 0.692 / −60.7 | 0.692 / −60.7 | 0.503 / −219.0 |
| ff, 125 °C | 0.706 / −47.4 | 0.878 / 100.1 | 0.693 / −58.3 | 0.692 / −59.3 | 0.692 / −59.3 | 0.509 / −213.9 |

### g_m1

At tt, with g_m1 scaled and r_o held:

| Network | g_m1 | Settling (ns) | DAC gain (%) | Margin (°) | Crossover (MHz) | Peak pair current (uA) | r2 − r1 (mV) |
|---|---|---|---|---|---|---|---|
| A | ×0.7 | 21.20 | −0.031 | 108.6 | 83 | 65 | −553.5 |
| A | ×1.0 | 19.24 | −0.027 | 102.6 | 157 | 94 | −556.2 |
| A | ×1.3 | 17.77 | −0.026 | 91.1 | 233 | 122 | −557.3 |
| E | ×0.7 | 21.20 | −0.031 | 108.7 | 83 | 67 | −553.5 |
| E | ×1.0 | 19.24 | −0.027 | 102.7 | 157 | 95 | −556.2 |
| E | ×1.3 | 17.76 | −0.026 | 91.3 | 233 | 124 | −557.3 |
| B | ×0.7 | not settled | −0.267 | 88.9 | 45 | 114 | −551.1 |
| B | ×1.0 | 19.41 | −0.089 | 85.9 | 67 | 163 | −555.1 |
| B | ×1.3 | 17.54 | −0.051 | 82.0 | 89 | 212 | −556.5 |
| C | ×0.7 | 16.11 | 0.608 | 78.6 | 58 | 118 | −558.6 |
| C | ×1.0 | 10.83 | 0.624 | 74.0 | 82 | 169 | −560.5 |
| C | ×1.3 | 11.94 | 0.697 | 69.9 | 103 | 219 | −561.7 |
| C100 | ×0.7 | 16.12 | −0.657 | 78.6 | 58 | 118 | −551.6 |
| C100 | ×1.0 | 10.84 | −0.643 | 74.0 | 82 | 169 | −553.4 |
| C100 | ×1.3 | 11.95 | −0.572 | 69.9 | 103 | 219 | −554.6 |
| D | ×0.7 | 13.39 | −49.35 | 30.7 | 265 | 122 | −70.9 |
| D | ×1.0 | 16.77 | −34.58 | 20.9 | 331 | 169 | −91.6 |
| D | ×1.3 | not settled | −26.59 | 14.0 | 384 | 213 | −102.8 |

The residue of A and E moves by 0.7 % with g_m1, which is the amplifier's static gain error, and
the DAC path moves with it, so their gain figure stays within 0.005 percentage points. B's DAC
path is still settling at the end of a 24 ns amplify phase when g_m1 is low, so its gain follows
g_m1.

## Observations

A and E settle in about 19 ns to 20 ns because two time constants are in series. The DAC's voltage
charges Cs through 1 kΩ (τ = 2 ns), and the amplifier's closed loop behind it has about 1.9 ns.
More g_m1 only helps the second, so ×1.3 gives 17.8 ns. R × Cs is fixed by the gain (1 kΩ for
10 mV a unit) and by the 2 pF sampling capacitor. B has the same 2 ns (2 kΩ × 1 pF) and a smaller
feedback factor (Cd adds 1 pF on the summing node), so it crosses at 67 MHz and is slower at low
g_m1. C settles in 10.8 ns, which is the 4 ns wait, the 2 ns window and 4.8 ns of amplifier.

The 1 kΩ behind each sampling capacitor of A and E lifts the feedback factor above about 80 MHz and
adds phase lead. Their loop crosses at 157 MHz with 102°, against 82.5 MHz with 73° for the same
model in the gain-of-4 bench loop.

The DAC's common mode moves the floating summing nodes in the amplify phase. In A it sits 35 mV
under 0.75 V and lowers them by 35 mV × 2 / 2.66 = 26 mV (0.724 V at the end of the phase). In C the
charge of 35 uA a side for 2 ns (70 fC) lowers them by 70 fC / 2.66 pF = 26 mV as well (0.724 V),
and in B the DAC capacitor's 70 mV common-mode step lowers them by 19 mV (0.731 V). E terminates the
DAC at 0.785 V, so its outputs centre on 0.75 V and the summing nodes stay at their reset voltage.

The charge of C is I × T plus what the DAC node's own capacitance takes from the summing node. At
the opening, the node jumps from its dump voltage to the summing node (C × I × R_dump), and at the
closing it leaves with the summing node's voltage at that instant, which still carries the
amplifier's lag. In a trial with ideal 70 uA sources in place of the sub-DAC (copies of the tt deck
of `timed_charge`, 2026-12-23 01:01 UTC) the DAC path was exact without node capacitance. With
30 fF on each node it came out +0.61 % with the 1 kΩ dump and −0.73 % with 100 Ω, close to the
sub-DAC's +0.62 % and −0.64 %. The first term can be made small with a low dump resistance, but the
second follows the amplifier's speed, which is why C's gain moves with g_m1. Layout adds capacitance
on these nodes (the `step` bench allows 50 fF), so both terms will grow.

The pair current peaks at 94 uA to 95 uA a side in A and E, inside the 150 uA a side of a 300 uA
tail. B, C and D push 163 uA to 177 uA into the summing node faster than the amplifier follows (Cd or the
window's charge arrives at once, D's loop rings), so a folded cascode with that tail would slew
there while the linear model does not.

## Input common mode

With its gate at 0.75 V, the input device with its body on `avss` leaves −10 mV (ff, 125 °C) to
−58 mV (ss, 125 °C) of tail margin, and −38 mV to +29 mV with its body on its source (direct ngspice
on `input_pair.sp` at the seven corners, 2026-12-23 01:01 UTC). So any network that keeps the
summing nodes at or below 0.75 V fails this row whatever it does for the DAC, and A, B and C fail
it by 47 mV to 108 mV. E resets the summing nodes to 0.9 V, which leaves 44.6 mV at ss, −40 °C.
With a reset to 0.85 V it left 2.0 mV there, too little to choose (`signoff sim` of `termination`
at ss, −40 °C with `vterm=0.785` and `vreset=0.85`, then `input_pair.sp` at its least summing-node
voltage of 0.819 V, 2026-12-23 01:04 UTC). A tail with less V_Dsat (a wider device) is the other
way out, but it must hold at 125 °C, where the 36 um / 0.5 um tail already takes 0.20 V.

## Resistive feedback against the review

D reproduces findings 14 and 15 of the design review. Its summing nodes settle at a common mode of
0.565 V with one side at 0.553 V at code 0. The 0-to-7 step is 91.6 mV instead of 140 mV, a
transresistance of 654 Ω at 2.9 mS, and 507 Ω and 735 Ω at ×0.7 and ×1.3, which is R_f − 1/g_m1. The
input device with its gate at 0.565 V has its source between −42 mV (ss, −40 °C) and 80 mV
(ff, 125 °C) (direct ngspice on `input_pair.sp`, 2026-12-23 01:02 UTC), against −38 mV to 80 mV in
finding 14. The transient adds what the review did not show: the summing nodes, which are the DAC
pins here, dip to 0.497 V at the code edges. Its loop crosses at 331 MHz with 21°, against 267 MHz
with 34° in finding 16. Our D has no feedback capacitor, and the review's network is not recorded
closely enough to place the difference.

## What E asks of the amplifier

| Item | Figure |
|---|---|
| Input common mode | summing nodes reset to 0.9 V, 0.869 V to 0.907 V in the amplify phase |
| Loop in the network | 157 MHz with 102° at 2.9 mS, 83 MHz with 109° at ×0.7, 233 MHz with 91° at ×1.3, with the second pole at 270 MHz |
| Input capacitance | 0.16 pF a side assumed, so the feedback factor is 0.5 / (2 + 0.5 + 0.16) at low frequency |
| Output swing | each output 0.6 V ± 0.14 V for the ±278 mV residues of the test |
| Slew current | 95 uA a side at 2.9 mS, 124 uA at ×1.3, against 150 uA a side of a 300 uA tail |
| Amplify phase | 20.0 ns for a 0-to-7 step from reset at ss, −40 °C, 21.2 ns at ×0.7 |

The plan's rule of a second pole above 2.7 times the network's crossover would ask for 420 MHz here.
The network's phase lead makes that unnecessary, since 270 MHz already leaves 91° at ×1.3.

## The `step_stage` bench

E is the sub-DAC's `step_stage` bench in `signoff/subdac.toml`, so every sign-off of the sub-DAC
runs the stage network at the seven corners. Its figures are project stretch rows until the stage
exists:

| Row | Figure | Limit |
|---|---|---|
| `stage_settling` | `stage_settle_ns`, both steps | at most 22 ns, the 24 ns amplify phase less 2 ns for the comparator latch |
| `stage_dac_least` | `dac_min_v` | at least 0.6 V |
| `stage_dac_greatest` | `dac_max_v` | at most 0.9 V |
| `stage_dac_gain` | `dac_gain_error_pct` | at most 0.2 % |
| `stage_phase_margin` | `phase_margin_deg` | at least 60° |

At the crossings (`make crossings`, `signoff sim studies/subdac_crossings.toml step_stage` at
2026-12-23 01:53 UTC, 1.14 V) every row holds. The closest is the settling at ss, −40 °C with the
passives either way, 20.89 ns against 22 ns, with a gain error of 0.110 % there.

The amplifier's own table stays as it is. For Release 2 the network asks what the section above
lists, and above all an input pair that works with its inputs near 0.9 V as well as at the 0.75 V of
its own benches.

## What was not run

The sub-DAC is its schematic netlist, so the DAC nodes carry no wiring capacitance. The
switches are ideal conductances without charge injection, the amplifier is linear (no slewing, no
output limit) with ideal common-mode feedback, and there is no noise and no mismatch. The levels of E (0.785 V and 0.9 V) were chosen from these runs and not
optimised, and the 0.9 V input common mode is not yet checked against a folded-cascode design.
Resistors and capacitors are ideal, so the res and cap corners change nothing here. The residues of
the test (±280 mV) lie outside the stage's normal range, where the comparators keep the step between
the sampled input and the DAC voltage much smaller.

`tests/test_stage_network.py` holds the figures script, the collector, the amplifier model and the
input-pair deck to hand values, including each least and greatest pick in both orders and missing or
garbled inputs, in 29 cases that `make test` runs.
