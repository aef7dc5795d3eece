#!/usr/bin/env python3
"""The unit spread script run by ngspice on small decks."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from testlib import case, expect_raises, finish, run_deck  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "build", "tests", "unit_spread")
FIGURE_LINE = re.compile(r"^unit_spread_pct = (\S+)$", re.MULTILINE)
OWN_ERROR = "Error: spread.ctl"

# one thread, and the parsing and digits that signoff runs its decks with
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"

# echo prints six significant digits
PRINT_TOLERANCE = 1e-5
LIMIT_PCT = 0.1

# spread_hand.sp: the seven currents add up to 70.04, and 10.04 lies 0.24 / 7 above their mean
HAND_PCT = 100 * 0.24 / 70.04


def run(deck):
    return run_deck(os.path.join(CASES, deck), BUILD, SPICEINIT, FIGURE_LINE)


def deck_units(deck):
    with open(os.path.join(CASES, deck)) as stream:
        found = re.search(r"^compose units values (.+)$", stream.read(), re.MULTILINE)
    return [float(word) for word in found[1].split()]


def spread(units):
    mean = sum(units) / len(units)
    return 100 * max(abs(unit - mean) for unit in units) / mean


def agree(hand, measured):
    error = abs(measured - hand) / max(abs(hand), 1e-12)
    if error > PRINT_TOLERANCE:
        raise ValueError(f"script {measured:g} % and hand {hand:g} % are {error:.1e} apart")


def good(deck):
    code, figures, errors, warnings = run(deck)
    if code != 0 or errors or warnings:
        raise AssertionError(f"{deck}: exit {code}, {(errors + warnings)[:2]}")
    if len(figures) != 1:
        raise AssertionError(f"{deck}: {len(figures)} lines 'unit_spread_pct = ...'")
    return figures[0]


def matches(deck):
    figure = good(deck)
    agree(spread(deck_units(deck)), figure)
    return figure


def failed(deck):
    """The run shows the script's Error line, exits non-zero and prints no figure."""
    code, figures, errors, _ = run(deck)
    if not any(line.startswith(OWN_ERROR) for line in errors):
        raise AssertionError(f"{deck}: exit {code} and no '{OWN_ERROR}' line")
    if code == 0:
        raise AssertionError(f"{deck}: exit 0 after '{OWN_ERROR}'")
    if figures:
        raise AssertionError(f"{deck}: printed {figures}")


# the comparison itself
def agreement_just_past_both_sides():
    expect_raises(ValueError, "apart", lambda: agree(0.1, 0.1000011))
    expect_raises(ValueError, "apart", lambda: agree(0.1, 0.0999989))
    agree(0.1, 0.1000009)
    agree(0.1, 0.0999991)


case("agreement just past 1e-5 both sides", agreement_just_past_both_sides)


# hand check
def hand():
    agree(HAND_PCT, good("spread_hand.sp"))
    agree(HAND_PCT, spread(deck_units("spread_hand.sp")))


case("0.24 / 70.04 from the seven currents of spread_hand.sp", hand)


# either side of 0.1 %
def beside_limit(deck, expected, above):
    figure = matches(deck)
    agree(expected, figure)
    if (figure > LIMIT_PCT) != above:
        raise AssertionError(f"unit_spread_pct {figure:g} on the wrong side of {LIMIT_PCT:g}")


case("0.1001 % reads over 0.1 %", lambda: beside_limit("spread_past_limit.sp", 0.1001, True))
case("0.0999 % reads under 0.1 %", lambda: beside_limit("spread_under_limit.sp", 0.0999, False))


def equal_units():
    figure = good("spread_equal.sp")
    if figure != 0:
        raise AssertionError(f"unit_spread_pct {figure:g} for seven equal units")


case("seven equal units read 0", equal_units)


# a high and a low unit in both orders, either one the greater deviation
case("high unit first, high one greater", lambda: matches("spread_high_first_high_greater.sp"))
case("high unit first, low one greater", lambda: matches("spread_high_first_low_greater.sp"))
case("low unit first, high one greater", lambda: matches("spread_low_first_high_greater.sp"))
case("low unit first, low one greater", lambda: matches("spread_low_first_low_greater.sp"))
case("greatest deviation on the first unit", lambda: matches("spread_first_unit.sp"))
case("greatest deviation on the last unit", lambda: matches("spread_last_unit.sp"))

# inputs the script refuses
case("six units", lambda: failed("spread_six.sp"))
case("eight units", lambda: failed("spread_eight.sp"))
case("a negative unit", lambda: failed("spread_negative.sp"))
case("a unit of zero", lambda: failed("spread_zero.sp"))
case("a unit that is not a number", lambda: failed("spread_nan.sp"))
case("a first unit that is not a number", lambda: failed("spread_nan_first.sp"))
case("an infinite unit", lambda: failed("spread_infinite.sp"))
case("no units vector", lambda: failed("spread_missing.sp"))
finish()
