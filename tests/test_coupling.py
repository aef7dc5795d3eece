#!/usr/bin/env python3
"""The bare route's same-metal coupling from the primitive sign-off against the tech file's sidewall rule."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from testlib import case, expect_raises, finish  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TECH = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.tech")
DECK = os.path.join(ROOT, "benches", "primitives", "coupling.sp")
RUN_LOG = os.path.join(ROOT, "build", "signoff", "primitives", "spec", "coupling", "tt", "run.log")
CASES = os.path.join(ROOT, "tests", "cases")

# Within 5 %: the parallel run alone, without the ends, is the hand calculation
TOLERANCE = 0.05


def sidewall(tech_path, layer):
    """Magic's sidewall coupling of two wires of one metal, value in aF um / um and offset in um.
    Magic takes value * length / (separation + offset)."""
    with open(tech_path) as stream:
        for line in stream:
            found = re.match(rf"\s*defaultsidewall\s+allm{layer}\s+metal{layer}\s+(\S+)\s+(\S+)\s*$", line)
            if found:
                return float(found.group(1)), float(found.group(2))
    raise ValueError(f"no defaultsidewall line for metal{layer} in {tech_path}")


def token(text):
    return float(text.replace("p", ".").replace("m", "-"))


def bare_geometry(deck_path):
    """Layer, length and gap of the bare route that the deck places beside its aggressor."""
    with open(deck_path) as stream:
        text = stream.read()
    found = re.search(r"^xbare_side .* bare_route_m(\d)_w\S+?_e(\d+p\d+)_g(\d+p\d+)_a\S+_coupling\s*$",
                      text, re.MULTILINE)
    if not found:
        raise ValueError(f"no straight bare route coupling cell on the xbare_side line of {deck_path}")
    return int(found.group(1)), token(found.group(2)), token(found.group(3))


def figure(log_path, name):
    with open(log_path) as stream:
        values = re.findall(rf"^{name} = (\S+)\s*$", stream.read(), re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{len(values)} lines '{name} = ...' in {log_path}")
    return float(values[0])


def hand_coupling_af(tech_path, layer, length, gap):
    value, offset = sidewall(tech_path, layer)
    return value * length / (gap + offset)


def agree(hand, measured, tolerance=TOLERANCE):
    if hand <= 0 or measured <= 0:
        raise ValueError(f"cannot compare {hand} and {measured}")
    error = abs(measured - hand) / hand
    if error > tolerance:
        raise ValueError(f"bench {measured:.1f} aF and hand {hand:.1f} aF are {100 * error:.1f} % apart")
    return error


# the comparison
def just_past_both_sides():
    expect_raises(ValueError, "5.1 % apart", lambda: agree(1000.0, 1051.0))
    expect_raises(ValueError, "5.1 % apart", lambda: agree(1000.0, 949.0))
    agree(1000.0, 1049.0)
    agree(1000.0, 951.0)


case("agreement just past 5 % both sides", just_past_both_sides)
case("factor of two fails", lambda: expect_raises(ValueError, "apart", lambda: agree(1760.6, 880.3)))
case("sign swapped fails", lambda: expect_raises(ValueError, "cannot compare", lambda: agree(1760.6, -1760.6)))

# the inputs
def known_geometry():
    hand = hand_coupling_af(TECH, 2, 50.0, 1.12)
    if abs(hand - 2500 / 1.42) > 1e-6:
        raise AssertionError(f"{hand} aF, expected 50 x 50 / 1.42 aF from 50 aF um / um and 0.3 um")


case("hand value of a known geometry", known_geometry)
case("tech file with no sidewall line",
     lambda: expect_raises(ValueError, "no defaultsidewall line for metal2",
                           lambda: sidewall(os.path.join(CASES, "coupling_tech_no_sidewall.txt"), 2)))
case("missing run log", lambda: expect_raises(OSError, "No such file",
                                              lambda: figure(os.path.join(CASES, "absent.log"), "bare_side_af")))
case("garbled run log", lambda: expect_raises(ValueError, "could not convert",
                                              lambda: figure(os.path.join(CASES, "coupling_garbled_log.txt"),
                                                             "bare_side_af")))
case("run log without the figure", lambda: expect_raises(
    ValueError, "0 lines 'bare_cross_af = ...'",
    lambda: figure(os.path.join(CASES, "coupling_garbled_log.txt"), "bare_cross_af")))


# the bench against the hand value
def bench_against_hand():
    layer, length, gap = bare_geometry(DECK)
    hand = hand_coupling_af(TECH, layer, length, gap)
    measured = figure(RUN_LOG, "bare_side_af")
    error = agree(hand, measured)
    print(f"metal{layer}, {length:g} um at {gap:g} um: bench {measured:.1f} aF, hand {hand:.1f} aF, "
          f"{100 * error:.2f} % apart")


case("bare route side coupling at tt", bench_against_hand)
finish()
