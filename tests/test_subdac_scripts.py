#!/usr/bin/env python3
"""The sub-DAC benches' INL/DNL and settling scripts run by ngspice on small decks."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from testlib import case, expect_raises, finish  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "build", "tests", "subdac_scripts")
UNITS = ["unit_dev_pct"] + [f"unit{number}_dev_pct" for number in range(2, 8)]
LINEARITY = UNITS + ["inl_lsb", "dnl_lsb"]
FIGURES = LINEARITY + ["settle_ns"]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# ngspice prints $& values to six significant digits
PRINTED = 1e-5
HAND_TOLERANCE = 1e-6
FLOOR = 1e-9

# Hand calculation of the weights in subdac_inl_hand.sp: 1.02 1.01 1.02 0.97 0.99 1.00 0.99, sum 7.00, LSB 1.00
#   deviation %         +2    +1    +2    -3    -1     0    -1
#   DNL of unit 1..7  +0.02 +0.01 +0.02 -0.03 -0.01  0.00 -0.01   largest |DNL| 0.03 on unit 4, code 3 to 4
#   S_k for k 0..7     0  1.02  2.03  3.05  4.02  5.01  6.01  7.00
#   INL of code 0..7   0 +0.02 +0.03 +0.05 +0.02 +0.01 +0.01  0     largest |INL| 0.05 at code 3
HAND_WEIGHTS = [1.02, 1.01, 1.02, 0.97, 0.99, 1.00, 0.99]
HAND = {"unit_dev_pct": 2.0, "unit2_dev_pct": 1.0, "unit3_dev_pct": 2.0, "unit4_dev_pct": -3.0,
        "unit5_dev_pct": -1.0, "unit6_dev_pct": 0.0, "unit7_dev_pct": -1.0, "inl_lsb": 0.05, "dnl_lsb": 0.03}
HAND_INL_CODE = 3
HAND_DNL_UNIT = 4

# Hand settling of an RC to 0.2 %: tau ln(500) = 6.2146 tau, 621.46 ps at 100 ps and 1242.92 ps at 200 ps.
# Behind a ramp of rise time tr the error is (tau / tr)(exp(tr / tau) - 1) exp(-t / tau) from the ramp's
# start, so from its 50 % point the time grows by tau ln((exp(x) - 1) / x) - tr / 2 with x = tr / tau:
# 0.0004 ps for the 1 ps ramps, well under the tolerance.
TAU = 100e-12
HAND_FAST_NS = TAU * math.log(500) * 1e9
HAND_SLOW_NS = 2 * TAU * math.log(500) * 1e9
SETTLE_TOLERANCE = 0.02

# subdac_settle_linear.sp: the deviation 0.01 V (2.001 ns - t) / 1 ns from the final 1 V crosses the 2 mV band
# at 1.801 ns, 0.801 ns after the edge at 1 ns, and the falling edge mirrors it 5 ns later. The waveform is
# straight between its samples, so interpolation finds it exactly; the 50 ps samples either side are 2 % and
# 4 % off.
HAND_LINEAR_NS = 0.801
LINEAR_TOLERANCE = 0.001


def run(deck):
    os.makedirs(BUILD, exist_ok=True)
    result = subprocess.run(["ngspice", "-b", os.path.join(CASES, deck)], cwd=BUILD, capture_output=True,
                            text=True, timeout=60)
    output = result.stdout + result.stderr
    with open(os.path.join(BUILD, deck.replace(".sp", ".out")), "w") as stream:
        stream.write(output)
    figures = {}
    for name, value in FIGURE_LINE.findall(result.stdout):
        if name in FIGURES:
            figures.setdefault(name, []).append(float(value))
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    warnings = [line for line in output.splitlines() if line.startswith("Warning")]
    return result.returncode, figures, errors, warnings


def good(deck):
    code, figures, errors, warnings = run(deck)
    if code != 0 or errors or warnings:
        raise AssertionError(f"{deck}: exit {code}, {(errors + warnings)[:2]}")
    return figures


def failed(deck, printed=None):
    """The run shows an Error line and prints exactly the figures in printed."""
    code, figures, errors, _ = run(deck)
    if not errors:
        raise AssertionError(f"{deck}: exit {code} and no Error line")
    if sorted(figures) != sorted(printed or {}):
        raise AssertionError(f"{deck}: printed {sorted(figures)}")
    return figures


def close(expected, measured, relative):
    return abs(measured - expected) <= relative * abs(expected) + FLOOR


def compare(deck, expected, printed, relative):
    wrong = [f"{name} {printed[name]:g} not {expected[name]:g}" for name in LINEARITY
             if not close(expected[name], printed[name], relative)]
    if wrong:
        raise AssertionError(f"{deck}: " + ", ".join(wrong))


def weights_of(deck):
    with open(os.path.join(CASES, deck)) as stream:
        return [[float(word) for word in line.split()[3:]]
                for line in stream if line.startswith("compose weights values ")]


def reference(weights):
    lsb = sum(weights) / 7
    differential = [(weight - lsb) / lsb for weight in weights]
    integral = [(sum(weights[:code]) - code * sum(weights) / 7) / lsb for code in range(8)]
    figures = {name: 100 * value for name, value in zip(UNITS, differential)}
    figures["inl_lsb"] = max(abs(value) for value in integral)
    figures["dnl_lsb"] = max(abs(value) for value in differential)
    return figures, integral, differential


def worst(values):
    """Index and value of the largest magnitude, which must stand clear of the next."""
    order = sorted(range(len(values)), key=lambda index: -abs(values[index]))
    if abs(values[order[0]]) - abs(values[order[1]]) < 1e-6:
        raise AssertionError(f"largest magnitude shared by {order[0]} and {order[1]} in {values}")
    return order[0], values[order[0]]


def samples(deck):
    """Printed figures of each inclusion against the reference of each compose line."""
    weights = weights_of(deck)
    figures = good(deck)
    for name in LINEARITY:
        if len(figures.get(name, [])) != len(weights):
            raise AssertionError(f"{deck}: {len(figures.get(name, []))} lines '{name} = ...' for "
                                 f"{len(weights)} samples")
    for index, sample in enumerate(weights):
        expected, _, _ = reference(sample)
        compare(deck, expected, {name: figures[name][index] for name in LINEARITY}, PRINTED)
    return weights, figures


# INL and DNL against the hand calculation
def hand_reference():
    expected, integral, differential = reference(HAND_WEIGHTS)
    compare("reference", HAND, expected, HAND_TOLERANCE)
    if worst(integral)[0] != HAND_INL_CODE or worst(differential)[0] + 1 != HAND_DNL_UNIT:
        raise AssertionError(f"largest at code {worst(integral)[0]} and unit {worst(differential)[0] + 1}")


def hand_deck(deck, scale):
    given = weights_of(deck)[0]
    if len(given) != 7 or any(abs(weight - scale * hand) > 1e-9 * scale * hand
                              for hand, weight in zip(HAND_WEIGHTS, given)):
        raise AssertionError(f"{deck} holds {given}")
    figures = good(deck)
    compare(deck, HAND, {name: figures[name][0] for name in LINEARITY}, HAND_TOLERANCE)


case("hand weights through the reference", hand_reference)
case("hand weights", lambda: hand_deck("subdac_inl_hand.sp", 1.0))
case("hand weights in amperes", lambda: hand_deck("subdac_inl_amperes.sp", 1e-5))


# the greatest picked in either order
def reversed_hand():
    weights, figures = samples("subdac_inl_reversed.sp")
    if weights[0] != HAND_WEIGHTS[::-1]:
        raise AssertionError(f"not the hand weights reversed: {weights[0]}")
    _, integral, _ = reference(weights[0])
    if worst(integral)[0] != 7 - HAND_INL_CODE:
        raise AssertionError(f"largest |INL| at code {worst(integral)[0]}")
    for name, mirror in zip(UNITS, UNITS[::-1]):
        if not close(HAND[mirror], figures[name][0], HAND_TOLERANCE):
            raise AssertionError(f"{name} {figures[name][0]:g}, not the hand {mirror}")


def largest_dnl(deck, sign):
    weights, _ = samples(deck)
    _, _, differential = reference(weights[0])
    _, value = worst(differential)
    if value * sign <= 0:
        raise AssertionError(f"largest DNL {value:+.4f} has the other sign")


def largest_inl(deck, code):
    weights, _ = samples(deck)
    _, integral, _ = reference(weights[0])
    if worst(integral)[0] != code:
        raise AssertionError(f"largest |INL| at code {worst(integral)[0]}")


case("hand weights reversed", reversed_hand)
case("largest |DNL| on a unit above the mean", lambda: largest_dnl("subdac_dnl_positive.sp", +1))
case("largest |DNL| on a unit below the mean", lambda: largest_dnl("subdac_dnl_negative.sp", -1))
case("largest |INL| at early code 2", lambda: largest_inl("subdac_inl_early.sp", 2))
case("largest |INL| at late code 5", lambda: largest_inl("subdac_inl_late.sp", 5))


# the figure follows the data across 0.0078 LSB
def across(deck, above):
    _, figures = samples(deck)
    if (figures["inl_lsb"][0] > 0.0078) != above:
        raise AssertionError(f"inl_lsb {figures['inl_lsb'][0]:g}")


case("INL just above 0.0078 LSB", lambda: across("subdac_inl_above.sp", True))
case("INL just below 0.0078 LSB", lambda: across("subdac_inl_below.sp", False))


# more than one inclusion in a deck
def twice():
    weights, _ = samples("subdac_inl_twice.sp")
    if weights != [HAND_WEIGHTS, HAND_WEIGHTS[::-1]]:
        raise AssertionError(f"samples {weights}")


def good_then_refused(deck):
    figures = failed(deck, LINEARITY)
    if any(len(values) != 1 for values in figures.values()):
        raise AssertionError(f"figures {figures}")
    compare(deck, HAND, {name: figures[name][0] for name in LINEARITY}, HAND_TOLERANCE)


case("two samples in one deck", twice)
case("six weights after a good sample", lambda: good_then_refused("subdac_inl_twice_short.sp"))
case("no weights after a good sample", lambda: good_then_refused("subdac_inl_twice_missing.sp"))

# weights the script refuses
case("no weights", lambda: failed("subdac_inl_missing.sp"))
case("six weights", lambda: failed("subdac_inl_six.sp"))
case("eight weights", lambda: failed("subdac_inl_eight.sp"))
case("a zero weight", lambda: failed("subdac_inl_zero.sp"))
case("a negative weight", lambda: failed("subdac_inl_negative.sp"))
case("a weight that is not a number", lambda: failed("subdac_inl_nan.sp"))


# the settling comparison
def agree(hand, measured, tolerance=SETTLE_TOLERANCE):
    error = abs(measured - hand) / hand
    if error > tolerance:
        raise ValueError(f"bench {measured:.4f} ns and hand {hand:.4f} ns are {100 * error:.1f} % apart")
    return error


def settle_just_past_both_sides():
    expect_raises(ValueError, "2.1 % apart", lambda: agree(1.0, 1.021))
    expect_raises(ValueError, "2.1 % apart", lambda: agree(1.0, 0.979))
    agree(1.0, 1.019)
    agree(1.0, 0.981)


def band_off_by_two():
    expect_raises(ValueError, "apart", lambda: agree(HAND_FAST_NS, TAU * math.log(250) * 1e9))
    expect_raises(ValueError, "apart", lambda: agree(HAND_FAST_NS, TAU * math.log(1000) * 1e9))


case("settling agreement just past 2 % both sides", settle_just_past_both_sides)
case("a band of 0.1 % or 0.4 % fails", band_off_by_two)


# settling on RC steps
def edges(deck):
    figures = good(deck)
    values = figures.get("settle_ns", [])
    if len(values) != 2:
        raise AssertionError(f"{deck}: {len(values)} lines 'settle_ns = ...'")
    return values


def fast_edges():
    rise, fall = edges("subdac_settle_rc.sp")
    agree(HAND_FAST_NS, rise)
    agree(HAND_FAST_NS, fall)


def doubled_tau():
    fast = edges("subdac_settle_rc.sp")
    slow = edges("subdac_settle_slow.sp")
    for fast_value, slow_value in zip(fast, slow):
        agree(HAND_SLOW_NS, slow_value)
        agree(2.0, slow_value / fast_value)
        expect_raises(ValueError, "apart", lambda: agree(HAND_FAST_NS, slow_value))


def edges_apart():
    rise, fall = edges("subdac_settle_asymmetric.sp")
    agree(HAND_FAST_NS, rise)
    agree(HAND_SLOW_NS, fall)
    expect_raises(ValueError, "apart", lambda: agree(HAND_FAST_NS, fall))
    expect_raises(ValueError, "apart", lambda: agree(HAND_SLOW_NS, rise))


def linear_edges():
    for value in edges("subdac_settle_linear.sp"):
        agree(HAND_LINEAR_NS, value, LINEAR_TOLERANCE)


def already_settled():
    values = good("subdac_settle_settled.sp").get("settle_ns")
    if values != [0.0]:
        raise AssertionError(f"settle_ns {values}")


def good_then_refused_edge(deck):
    figures = failed(deck, ["settle_ns"])
    if len(figures["settle_ns"]) != 1:
        raise AssertionError(f"settle_ns {figures['settle_ns']}")
    agree(HAND_FAST_NS, figures["settle_ns"][0])


case("RC of 100 ps on both edges", fast_edges)
case("RC of 200 ps gives twice the time", doubled_tau)
case("charge at 100 ps and discharge at 200 ps, edges not swapped", edges_apart)
case("linear overshoot and undershoot between 50 ps samples", linear_edges)
case("edge after the output settled gives 0", already_settled)
case("good rising edge, then a falling window past the run",
     lambda: good_then_refused_edge("subdac_settle_twice_past_run.sp"))
case("good rising edge, then no edge_time", lambda: good_then_refused_edge("subdac_settle_twice_no_edge.sp"))

# inputs the script refuses
case("no vdiff", lambda: failed("subdac_settle_no_vdiff.sp"))
case("no edge_time", lambda: failed("subdac_settle_no_edge.sp"))
case("full scale of zero", lambda: failed("subdac_settle_zero_full_scale.sp"))
case("window ending before the edge", lambda: failed("subdac_settle_window_before_edge.sp"))
case("window ending at the edge", lambda: failed("subdac_settle_window_at_edge.sp"))
case("window ending 1 ps past the run", lambda: failed("subdac_settle_window_past_run.sp"))
case("edge before the run", lambda: failed("subdac_settle_edge_before_run.sp"))

# outputs that never settle inside the window
case("window ending while the RC still moves", lambda: failed("subdac_settle_short_window.sp"))
case("ramp still rising at the end of the window", lambda: failed("subdac_settle_ramp.sp"))
finish()
