#!/usr/bin/env python3
"""The stage-network figures, collector and input-pair deck on small decks with hand values."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches", "subdac")
STUDY = os.path.join(ROOT, "studies", "stage-network")
# no __pycache__ beside the study's files
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "tests"))
sys.path.insert(0, STUDY)
from testlib import case, expect_raises, finish  # noqa: E402
import collect  # noqa: E402

BUILD = os.path.join(ROOT, "build", "stage-network", "tests")
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.MULTILINE)

# The clock and code of stage.inc: amplify phase n from (n - 1) x 30.5 ns + 6.25 ns for 24 ns, code edges at
# 36.75 ns and 67.25 ns, each with its 50 % point 25 ps later.
PERIOD = 30.5
AMPLIFY = [(n * PERIOD + 6.25, n * PERIOD + 30.25) for n in range(4)]

# Residues through a 0.1 ns RC, stepped at each amplify start with 10 ps ramps. From 0 to -280 mV against
# a full scale of 560 mV, the error crosses 1.12 mV after 0.1 ns x ln(250) = 0.5521 ns from the ramp's
# middle (36.755 ns), which is 0.5321 ns after the code edge at 36.775 ns; the ramp adds 0.1 ps.
RESIDUES = [0.28, -0.28, 0.28, -0.2786]
HAND_SETTLE_NS = 0.1 * math.log(250) - 0.020
SETTLE_TOLERANCE = 0.005
# (-0.56 / -0.5586 - 1) x 100
HAND_GAIN_PCT = (-0.56 / -0.5586 - 1) * 100
# resistive case: +-45.8 mV against the ideal -140 mV step
HAND_IDEAL_PCT = (-0.0916 / -0.14 - 1) * 100

# Loop of 1000 / ((1 + s / 2 pi 100 kHz)(1 + s / 2 pi 200 MHz))
LOOP_GAIN = 1000
LOOP_POLES = (100e3, 200e6)

PRINTED = 1e-5


def hand_loop(gain):
    def magnitude(frequency):
        return gain / math.prod(math.hypot(1, frequency / pole) for pole in LOOP_POLES)
    low, high = 1e6, 20e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossover = low
    margin = 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in LOOP_POLES)
    return crossover / 1e6, margin


def pwl(points):
    return "pwl(" + " ".join(f"{time}n {value}" for time, value in points) + ")"


def residue_points(residues):
    points = [(0, 0)]
    for (start, end), level in zip(AMPLIFY, residues):
        points += [(start, 0), (start + 0.01, level), (end + 0.1, level), (end + 0.11, 0)]
    return points


def dip(base, time, level, width=1.0):
    return [(time - width, base), (time, level), (time + width, base)]


def waveform(base, *events):
    points = [(0, base)]
    for event in events:
        points += event
    points.append((122, base))
    return points


def deck(name, residues=RESIDUES, dac_p=None, dac_n=None, sum_p=None, sum_n=None, current=None,
         ideal_step="0", loop_gain=LOOP_GAIN, code_edges=True, residue_n=True):
    dac_p = dac_p or waveform(0.75)
    dac_n = dac_n or waveform(0.75)
    sum_p = sum_p or waveform(0.75)
    sum_n = sum_n or waveform(0.75)
    current = current or waveform(0)
    first_resistance = loop_gain * 1e3
    first_capacitance = 1 / (2 * math.pi * LOOP_POLES[0] * first_resistance)
    second_capacitance = 1 / (2 * math.pi * LOOP_POLES[1] * 1e3)
    code = "pulse(0 1.2 36.75n 50p 50p 30.45n 122n)" if code_edges else "0"
    lines = [
        f"* figures.ctl case {name}",
        "vdvdd dvdd 0 1.2",
        "vcm_out cm_out 0 0.6",
        "vphi1 phi1 0 pulse(1.2 0 6n 50p 50p 24.4n 30.5n)",
        "vphi2 phi2 0 pulse(0 1.2 6.25n 50p 50p 23.9n 30.5n)",
        f"vcode code 0 {code}",
        f"vtarget target 0 {pwl(residue_points(residues))}",
        "rresidue target residue 1k",
        "cresidue residue 0 0.1p",
        "eresidue_p res_p cm_out residue 0 0.5",
    ]
    if residue_n:
        lines.append("eresidue_n res_n cm_out residue 0 -0.5")
    lines += [
        f"vdac_p dac_p 0 {pwl(dac_p)}",
        f"vdac_n dac_n 0 {pwl(dac_n)}",
        f"vwave_p wave_p 0 {pwl(sum_p)}",
        f"vwave_n wave_n 0 {pwl(sum_n)}",
        ".subckt monitor reference",
        f"vcurrent current reference {pwl(current)}",
        ".ends monitor",
        "xamp 0 monitor",
        "* loop of known gain, sum = wave - T(s) sense",
        "vloop_p sense_p 0 dc 0 ac 0.5",
        "vloop_n sense_n 0 dc 0 ac 0.5 180",
    ]
    for side in "pn":
        lines += [
            f"gfirst_{side} 0 first_{side} sense_{side} 0 1m",
            f"rfirst_{side} first_{side} 0 {first_resistance}",
            f"cfirst_{side} first_{side} 0 {first_capacitance}",
            f"ebuffer_{side} buffer_{side} 0 first_{side} 0 1",
            f"rsecond_{side} buffer_{side} second_{side} 1k",
            f"csecond_{side} second_{side} 0 {second_capacitance}",
            f"bsum_{side} sum_{side} 0 v = v(wave_{side}) - v(second_{side})",
        ]
    lines += [".control"]
    if ideal_step is not None:
        lines.append(f"let ideal_step = {ideal_step}")
    lines += [f".include {os.path.join(BENCHES, 'stage_figures.ctl')}", ".endc", ".end"]
    os.makedirs(BUILD, exist_ok=True)
    path = os.path.join(BUILD, f"figures_{name}.sp")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


def run(path):
    result = subprocess.run(["ngspice", "-b", path], cwd=BUILD, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    with open(path.replace(".sp", ".out"), "w") as stream:
        stream.write(output)
    figures = {}
    for name, value in FIGURE_LINE.findall(result.stdout):
        figures.setdefault(name, []).append(float(value))
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    return figures, errors


def good(path):
    figures, errors = run(path)
    if errors:
        raise AssertionError(f"{os.path.basename(path)}: {errors[:2]}")
    return figures


def near(figures, name, expected, tolerance=PRINTED):
    values = figures.get(name)
    if not values or len(values) != 1:
        raise AssertionError(f"{name}: {values}")
    if abs(values[0] - expected) > tolerance * max(1, abs(expected)):
        raise AssertionError(f"{name} = {values[0]}, expected {expected}")


def failed(path, missing):
    figures, errors = run(path)
    if not errors:
        raise AssertionError(f"{os.path.basename(path)}: no Error line")
    for name in missing:
        if name in figures:
            raise AssertionError(f"{os.path.basename(path)}: printed {name} = {figures[name]}")


# figures.ctl
def test_hand():
    figures = good(deck("hand"))
    for number, level in enumerate(RESIDUES, 1):
        near(figures, f"residue{number}_mv", level * 1e3)
    near(figures, "dac_gain_error_pct", abs(HAND_GAIN_PCT))
    near(figures, "dac_gain_signed_pct", HAND_GAIN_PCT)
    settles = figures.get("stage_settle_ns", [])
    if len(settles) != 2 or any(abs(value - HAND_SETTLE_NS) > SETTLE_TOLERANCE for value in settles):
        raise AssertionError(f"stage_settle_ns {settles}, expected {HAND_SETTLE_NS:.4f} twice")
    crossover, margin = hand_loop(LOOP_GAIN)
    near(figures, "crossover_mhz", crossover, 0.01)
    near(figures, "phase_margin_deg", margin, 0.005)


def test_ideal_step():
    residues = [0.0458, -0.0458, 0.0458, 0.0458]
    figures = good(deck("ideal_step", residues=residues, ideal_step="-0.14"))
    near(figures, "dac_gain_signed_pct", HAND_IDEAL_PCT)
    near(figures, "dac_gain_error_pct", abs(HAND_IDEAL_PCT))


def test_dac_least(order):
    # the lower side wins whichever it is, and a deeper dip before the first clock edge is ignored
    low = waveform(0.75, dip(0.75, 3, 0.5), dip(0.75, 50, 0.61), dip(0.75, 70, 0.88))
    high = waveform(0.75, dip(0.75, 80, 0.65), dip(0.75, 100, 0.86))
    pair = (low, high) if order == "p" else (high, low)
    figures = good(deck(f"dac_{order}", dac_p=pair[0], dac_n=pair[1]))
    near(figures, "dac_min_v", 0.61)
    near(figures, "dac_max_v", 0.88)


def test_summing_least(order):
    # dips inside amplify phases 2 and 3 count, a deeper one in sample phase 3 does not
    low = waveform(0.75, dip(0.75, 50, 0.70), dip(0.75, 64, 0.60, 0.5))
    high = waveform(0.75, dip(0.75, 80, 0.72))
    pair = (low, high) if order == "p" else (high, low)
    figures = good(deck(f"summing_{order}", sum_p=pair[0], sum_n=pair[1]))
    near(figures, "summing_min_v", 0.70)
    near(figures, "summing_cm_min_v", 0.725)
    near(figures, "summing_cm_max_v", 0.75)


def test_summing_end(order):
    # settled values at the end of amplify phase 1 (30.125 ns)
    low = waveform(0.74)
    high = waveform(0.76)
    pair = (low, high) if order == "p" else (high, low)
    figures = good(deck(f"summing_end_{order}", sum_p=pair[0], sum_n=pair[1]))
    near(figures, "summing_end_min_v", 0.74)
    near(figures, "summing_cm_end_v", 0.75)


def test_current_peak(order):
    # the larger magnitude wins, negative or positive, in mA on the monitor node
    events = (dip(0, 40, -0.12), dip(0, 70, 0.10)) if order == "negative" else (dip(0, 40, 0.12), dip(0, 70, -0.10))
    figures = good(deck(f"current_{order}", current=waveform(0, *events)))
    near(figures, "input_current_peak_ua", 120)


def test_no_code_edge():
    failed(deck("no_code_edge", code_edges=False), ["stage_settle_ns"])


def test_no_residue_n():
    failed(deck("no_residue_n", residue_n=False), ["dac_gain_error_pct", "stage_settle_ns"])


def test_no_reference():
    residues = [0.28, -0.28, 0.28, 0.28]
    failed(deck("no_reference", residues=residues), ["dac_gain_error_pct", "dac_gain_signed_pct"])


def test_no_ideal_step():
    failed(deck("no_ideal_step", ideal_step=None), ["dac_gain_error_pct"])


def test_loop_under_one():
    failed(deck("loop_under_one", loop_gain=0.5), ["phase_margin_deg", "crossover_mhz"])


# amplifier.sp: A0 = g_m1 r_o, the output pole of r_o and 0.1 pF at 4.615 MHz, the second pole at 270 MHz
def amplifier_deck(gm_scale):
    path = os.path.join(BUILD, f"amplifier_{gm_scale}.sp")
    lines = [
        f"* amplifier model at gm_scale {gm_scale}",
        f".include {os.path.join(BENCHES, 'stage_amplifier.sp')}",
        "vocm ocm 0 0.6",
        "vinp inp 0 dc 0.8005 ac 0.5",
        "vinn inn 0 dc 0.7995 ac 0.5 180",
        f"xamp inp inn outp outn ocm residue_amp gm_scale={gm_scale}",
        ".control",
        "op",
        "let common = (v(outp) + v(outn)) / 2",
        "let static = (v(outn) - v(outp)) / 1m",
        'echo "output_cm_v = $&common"',
        'echo "static_gain = $&static"',
        "ac lin 1 270meg 270meg",
        "let gain = v(outn) - v(outp)",
        "let magnitude = mag(gain)",
        "let phase = 180 / pi * ph(gain)",
        'echo "gain_270 = $&magnitude"',
        'echo "phase_270 = $&phase"',
        ".endc",
        ".end",
    ]
    os.makedirs(BUILD, exist_ok=True)
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


def test_amplifier(gm_scale):
    figures = good(amplifier_deck(gm_scale))
    static = 1000 * gm_scale
    output_pole = 1 / (2 * math.pi * 1000 / 2.9e-3 * 0.1e-12)
    near(figures, "output_cm_v", 0.6)
    near(figures, "static_gain", static, 1e-4)
    near(figures, "gain_270", static / math.hypot(1, 270e6 / output_pole) / math.sqrt(2), 1e-4)
    near(figures, "phase_270", -math.degrees(math.atan(270e6 / output_pole)) - 45, 1e-4)


# collect.py
def log(name, text):
    os.makedirs(BUILD, exist_ok=True)
    path = os.path.join(BUILD, name)
    with open(path, "w") as stream:
        stream.write(text)
    return path


def stage_log(name, drop=None, extra="", settles=("19.2", "19.1"), unsettled=0):
    lines = [f"{figure} = {index + 0.5}" for index, figure in enumerate(collect.STAGE_FIGURES) if figure != drop]
    lines += [f"stage_settle_ns = {value}" for value in settles]
    lines += ["Error: settle.ctl finds vdiff still outside the band in the last tenth of the window"] * unsettled
    return log(name, "Note: a header line\n" + "\n".join(lines) + "\n" + extra)


def test_collect_good():
    row = collect.stage_row(stage_log("collect_good.log"))
    if row["stage_settle_2_ns"] != 19.2 or row["stage_settle_3_ns"] != 19.1 or row["dac_min_v"] != 0.5:
        raise AssertionError(row)


def test_collect_unsettled():
    row = collect.stage_row(stage_log("collect_unsettled.log", settles=(), unsettled=2))
    if row["stage_settle_2_ns"] != "unsettled":
        raise AssertionError(row)


def test_collect_half_settled():
    path = stage_log("collect_half.log", settles=("19.2",), unsettled=1)
    expect_raises(collect.CollectError, "one step settled", lambda: collect.stage_row(path))


def test_collect_other_error():
    path = stage_log("collect_error.log", extra="Error: RHS \"edge\" invalid\n")
    expect_raises(collect.CollectError, "RHS", lambda: collect.stage_row(path))


def test_collect_missing():
    path = stage_log("collect_missing.log", drop="dac_min_v")
    expect_raises(collect.CollectError, "no dac_min_v", lambda: collect.stage_row(path))


def test_collect_garbled():
    path = stage_log("collect_garbled.log", extra="dac_max_v = 0.8x\n")
    expect_raises(collect.CollectError, "is not a number", lambda: collect.stage_row(path))


def test_collect_nan():
    path = stage_log("collect_nan.log", extra="crossover_mhz = nan\n")
    expect_raises(collect.CollectError, "not a finite number", lambda: collect.stage_row(path))


def test_collect_twice():
    path = stage_log("collect_twice.log", extra="dac_max_v = 0.8\n")
    expect_raises(collect.CollectError, "printed 2 times", lambda: collect.stage_row(path))


def test_collect_no_log():
    path = os.path.join(BUILD, "collect_absent.log")
    expect_raises(collect.CollectError, "collect_absent.log", lambda: collect.stage_row(path))


CORNERS = {"tt": ("tt", 27), "tt_cold": ("tt", -40), "ss_cold": ("ss", -40)}


def test_run_names():
    expected = {
        "tt": ("tt", {}),
        "tt_cold": ("tt_cold", {}),
        "tt_gm_scale_0.7": ("tt", {"gm_scale": 0.7}),
        "tt_cold_rdump_100.0": ("tt_cold", {"rdump": 100.0}),
        "ss_cold_vterm_0.785_vreset_0.85_gm_scale_1.3": ("ss_cold", {"vterm": 0.785, "vreset": 0.85,
                                                                     "gm_scale": 1.3}),
    }
    for name, result in expected.items():
        if collect.split_run_name(name, CORNERS) != result:
            raise AssertionError(f"{name}: {collect.split_run_name(name, CORNERS)}")


def test_run_name_unknown():
    expect_raises(collect.CollectError, "names no corner", lambda: collect.split_run_name("ff_hot", CORNERS))
    expect_raises(collect.CollectError, "names no corner",
                  lambda: collect.split_run_name("tt_width_3", CORNERS))


# input_pair.sp through the collector's runner
def test_pair_margin():
    spiceinit = os.path.join(BUILD, "spice")
    os.makedirs(spiceinit, exist_ok=True)
    with open(os.path.join(spiceinit, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    row = collect.pair_margin(BUILD, "pair_hand", "tt", "tt", 27, 0.75, spiceinit)
    hand = (row["input_source_v"] - row["tail_vdsat_v"] - 0.05) * 1e3
    if abs(row["tail_margin_mv"] - hand) > 1e-3 or not 0.10 < row["tail_vdsat_v"] < 0.20:
        raise AssertionError(row)
    expect_raises(collect.CollectError, "pair_garbled",
                  lambda: collect.pair_margin(BUILD, "pair_garbled", "tt", "tt", 27, "0.7x", spiceinit))
    expect_raises(collect.CollectError, "no .spiceinit",
                  lambda: collect.pair_margin(BUILD, "pair_no_init", "tt", "tt", 27, 0.75, BUILD))
    expect_raises(collect.CollectError, "pair_nokit",
                  lambda: collect.pair_margin(BUILD, "pair_nokit", "tt", "nokit", 27, 0.75, spiceinit))


case("figures: hand residues, gain, settling and loop", test_hand)
case("figures: DAC step against an ideal step", test_ideal_step)
case("figures: least DAC pin on outp", lambda: test_dac_least("p"))
case("figures: least DAC pin on outn", lambda: test_dac_least("n"))
case("figures: least summing node on sum_p", lambda: test_summing_least("p"))
case("figures: least summing node on sum_n", lambda: test_summing_least("n"))
case("figures: settled summing node, sum_p low", lambda: test_summing_end("p"))
case("figures: settled summing node, sum_n low", lambda: test_summing_end("n"))
case("figures: current peak negative first", lambda: test_current_peak("negative"))
case("figures: current peak positive first", lambda: test_current_peak("positive"))
case("figures: no code edge fails", test_no_code_edge)
case("figures: no res_n fails", test_no_residue_n)
case("figures: no reference step fails", test_no_reference)
case("figures: no ideal_step fails", test_no_ideal_step)
case("figures: loop gain under 1 fails", test_loop_under_one)
case("amplifier: gain, poles and output common mode", lambda: test_amplifier(1))
case("amplifier: g_m1 x0.7", lambda: test_amplifier(0.7))
case("collect: good log", test_collect_good)
case("collect: both steps unsettled", test_collect_unsettled)
case("collect: one step unsettled fails", test_collect_half_settled)
case("collect: another Error line fails", test_collect_other_error)
case("collect: missing figure fails", test_collect_missing)
case("collect: garbled figure fails", test_collect_garbled)
case("collect: nan figure fails", test_collect_nan)
case("collect: figure printed twice fails", test_collect_twice)
case("collect: absent log fails", test_collect_no_log)
case("collect: run folder names", test_run_names)
case("collect: unknown run folder fails", test_run_name_unknown)
case("input pair: margin at tt and garbled inputs", test_pair_margin)
finish()
