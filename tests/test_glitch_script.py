#!/usr/bin/env python3
"""The glitch bench's area script run by ngspice on small decks."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from testlib import case, expect_raises, finish, run_deck  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "build", "tests", "glitch_script")
FIGURE_LINE = re.compile(r"^glitch_pvs = (\S+)$", re.MULTILINE)
OWN_ERROR = "Error: glitch.ctl"

# one thread, and the HSPICE-compatible parsing that the sky130 benches run with
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"

PULSE_TOLERANCE = 0.01
ROW_PVS = 5.0
CLEAN_LIMIT_PVS = 0.1

# The crossing deck is piecewise linear with every corner on a sample, so the script's area is exact
# to rounding. A sample trapezoid that ignores where the band edge is crossed is about 1.2 % high.
EXACT_TOLERANCE = 0.001
CROSSING_HAND_PVS = 0.5 * 4 * (3.8 - (2 + 1 / 3))
CROSSING_NAIVE_MINIMUM = 0.005

# subdac_glitch_ringing.sp works out the hand area of the RLC step
RINGING_HAND_PVS = 2.5926

# subdac_glitch_rc.sp: an integral of v - v_final from the code edge would read 20 mV x 450 ps.
# The code edges are the 0.9 V points of its 1 ps ramps.
RC_DRIFT_PVS = 9.0
RC_DRIFT_TOLERANCE = 0.02
RC_WINDOWS = ((1.0005e-9, 6e-9, +1), (6.0015e-9, 12e-9, -1))


def run(deck):
    return run_deck(os.path.join(CASES, deck), BUILD, SPICEINIT, FIGURE_LINE)


def good(deck, count):
    code, figures, errors, warnings = run(deck)
    if code != 0 or errors or warnings:
        raise AssertionError(f"{deck}: exit {code}, {(errors + warnings)[:2]}")
    if len(figures) != count:
        raise AssertionError(f"{deck}: {len(figures)} lines 'glitch_pvs = ...' for {count} steps")
    return figures


def failed(deck, printed=0):
    """The run shows the script's Error line and prints exactly printed figures."""
    code, figures, errors, _ = run(deck)
    if not any(line.startswith(OWN_ERROR) for line in errors):
        raise AssertionError(f"{deck}: exit {code} and no '{OWN_ERROR}' line")
    if len(figures) != printed:
        raise AssertionError(f"{deck}: printed {figures}")
    return figures


def agree(hand, measured, tolerance=PULSE_TOLERANCE):
    error = abs(measured - hand) / abs(hand)
    if error > tolerance:
        raise ValueError(f"script {measured:g} pV s and hand {hand:g} pV s are {100 * error:.1f} % apart")
    return error


def steps(deck, hands, tolerance=PULSE_TOLERANCE):
    figures = good(deck, len(hands))
    for hand, figure in zip(hands, figures):
        agree(hand, figure, tolerance)
    return figures


# the comparison itself
def agreement_just_past_both_sides():
    expect_raises(ValueError, "1.1 % apart", lambda: agree(2.0, 2.022))
    expect_raises(ValueError, "1.1 % apart", lambda: agree(2.0, 1.978))
    agree(2.0, 2.018)
    agree(2.0, 1.982)


def wrong_figures_refused():
    expect_raises(ValueError, "apart", lambda: agree(2.0, 4.0))
    expect_raises(ValueError, "apart", lambda: agree(2.0, 1.0))
    expect_raises(ValueError, "apart", lambda: agree(2.0, -2.0))


case("agreement just past 1 % both sides", agreement_just_past_both_sides)
case("twice, half or the negative of a figure fails", wrong_figures_refused)


# printed samples from wrdata
def samples(name):
    with open(os.path.join(BUILD, name)) as stream:
        return [tuple(float(word) for word in line.split()) for line in stream if line.strip()]


def level(points, moment):
    for (time0, value0), (time1, value1) in zip(points, points[1:]):
        if time0 <= moment <= time1:
            return value0 + (value1 - value0) * (moment - time0) / (time1 - time0)
    raise ValueError(f"{moment:g} s outside the samples")


def window(points, edge, end):
    inside = [(time, value) for time, value in points if edge < time < end]
    return [(edge, level(points, edge))] + inside + [(end, level(points, end))]


def trapezoid_outside(points, edge, end):
    """Sample trapezoid of the distance outside the band, in pV s."""
    span = window(points, edge, end)
    low, high = sorted([span[0][1], span[-1][1]])

    def distance(value):
        return max(0.0, value - high) + max(0.0, low - value)

    area = sum((time1 - time0) * (distance(value0) + distance(value1)) / 2
               for (time0, value0), (time1, value1) in zip(span, span[1:]))
    return area * 1e12


def drift(points, edge, end):
    """Integral of v - v_final from the edge, in pV s."""
    span = window(points, edge, end)
    final = span[-1][1]
    area = sum((time1 - time0) * (value0 + value1 - 2 * final) / 2
               for (time0, value0), (time1, value1) in zip(span, span[1:]))
    return area * 1e12


# steps without a glitch
def delayed_rc():
    figures = good("subdac_glitch_rc.sp", 2)
    if any(not 0 <= figure < CLEAN_LIMIT_PVS for figure in figures):
        raise AssertionError(f"glitch_pvs {figures}")
    points = samples("subdac_glitch_rc.txt")
    for edge, end, sign in RC_WINDOWS:
        agree(sign * RC_DRIFT_PVS, drift(points, edge, end), RC_DRIFT_TOLERANCE)


def inside_band():
    figures = good("subdac_glitch_inside.sp", 2)
    if any(abs(figure) > 1e-9 for figure in figures):
        raise AssertionError(f"glitch_pvs {figures}")


case("RC steps 400 ps behind the edge read under 0.1 pV s, and 9 pV s as a drift from the edge", delayed_rc)
case("dips inside the band read 0", inside_band)


# pulses of known area
case("2 pV s above the upper level after a rising step", lambda: steps("subdac_glitch_above.sp", [2.0]))
case("3 pV s below the lower level on a rising step", lambda: steps("subdac_glitch_below.sp", [3.0]))
case("2.5 pV s below the lower level after a falling step", lambda: steps("subdac_glitch_falling.sp", [2.5]))
case("0.6 pV s above and 2.5 pV s below on a falling step", lambda: steps("subdac_glitch_both.sp", [3.1]))
case("edge at the first sample and window to the last", lambda: steps("subdac_glitch_whole_run.sp", [2.0]))
case("window to a stop time the run falls short of", lambda: steps("subdac_glitch_window_at_stop.sp", [2.0]))


def crossing_between_samples():
    steps("subdac_glitch_crossing.sp", [CROSSING_HAND_PVS] * 2, EXACT_TOLERANCE)
    points = samples("subdac_glitch_crossing.txt")
    times = [time for time, _ in points]
    for moment in (2.3333333e-9, 3.8e-9, 6.3333333e-9, 7.8e-9):
        if any(abs(time - moment) < 1e-12 for time in times):
            raise AssertionError(f"a sample at the band edge crossing {moment:g} s")
    for edge, end in ((1e-9, 5e-9), (5e-9, 9e-9)):
        naive = trapezoid_outside(points, edge, end)
        if abs(naive - CROSSING_HAND_PVS) / CROSSING_HAND_PVS < CROSSING_NAIVE_MINIMUM:
            raise AssertionError(f"a sample trapezoid reads {naive:g} pV s, too close for the case to tell")


case("band edges crossed between samples 500 ps apart", crossing_between_samples)


# either side of the 5 pV s row
def beside_row(deck, hand, above):
    figure = steps(deck, [hand])[0]
    if (figure > ROW_PVS) != above:
        raise AssertionError(f"glitch_pvs {figure:g} on the wrong side of {ROW_PVS:g}")


case("5.05 pV s reads over the row", lambda: beside_row("subdac_glitch_over.sp", 5.05, True))
case("4.95 pV s reads under the row", lambda: beside_row("subdac_glitch_under.sp", 4.95, False))

# two steps in one run, in both orders
case("2 pV s on 3 to 4, then 3 pV s on 4 to 3", lambda: steps("subdac_glitch_order_small_first.sp", [2.0, 3.0]))
case("3 pV s on 3 to 4, then 2 pV s on 4 to 3", lambda: steps("subdac_glitch_order_large_first.sp", [3.0, 2.0]))


# ringing against a trapezoid on the printed samples and the hand area
def ringing():
    figures = steps("subdac_glitch_ringing.sp", [RINGING_HAND_PVS] * 2)
    points = samples("subdac_glitch_ringing.txt")
    for figure, (edge, end) in zip(figures, ((1e-9, 9e-9), (9e-9, 17e-9))):
        agree(trapezoid_outside(points, edge, end), figure)


case("RLC ringing on both steps", ringing)


# a good step, then inputs the script refuses
def good_then_refused(deck):
    agree(2.0, failed(deck, 1)[0])


case("good step, then no edge_time", lambda: good_then_refused("subdac_glitch_twice_no_edge.sp"))
case("good step, then a window past the run", lambda: good_then_refused("subdac_glitch_twice_past_run.sp"))

# inputs the script refuses
case("no vdiff", lambda: failed("subdac_glitch_no_vdiff.sp"))
case("vdiff shorter than the time scale", lambda: failed("subdac_glitch_vdiff_short.sp"))
case("vdiff from an operating point", lambda: failed("subdac_glitch_operating_point.sp"))
case("vdiff of values that are not numbers", lambda: failed("subdac_glitch_vdiff_nan.sp"))
case("no edge_time", lambda: failed("subdac_glitch_no_edge.sp"))
case("no window_end", lambda: failed("subdac_glitch_no_window.sp"))
case("edge_time of two values", lambda: failed("subdac_glitch_edge_vector.sp"))
case("window_end of two values", lambda: failed("subdac_glitch_window_vector.sp"))
case("window ending before the edge", lambda: failed("subdac_glitch_window_before_edge.sp"))
case("window ending at the edge", lambda: failed("subdac_glitch_window_at_edge.sp"))
case("edge before the run", lambda: failed("subdac_glitch_edge_before_run.sp"))
case("edge after the run", lambda: failed("subdac_glitch_edge_after_run.sp"))
case("window ending 1 ps past the run", lambda: failed("subdac_glitch_window_past_run.sp"))
finish()
