#!/usr/bin/env python3
"""The output capacitance bench on stand-ins of known capacitance."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from testlib import case, finish, run_deck  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "outcap")
BUILD = os.path.join(ROOT, "build", "tests", "outcap")
BENCH = os.path.join(ROOT, "benches", "subdac", "outcap.sp")
FIGURE_LINE = re.compile(r"^out_cap_ff = (\S+)$", re.MULTILINE)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
PARAMS = ".param vdd=1.2 vcm=0.75 rload=1000 cload=5e-14 iref=1e-05\n"

# the grid has 100 points a decade, and meas interpolates between them
TOLERANCE = 0.01


def run(stand_in):
    with open(BENCH) as stream:
        body = stream.read().split("\n", 1)[1]
    os.makedirs(BUILD, exist_ok=True)
    deck = os.path.join(BUILD, stand_in.replace(".spice", ".sp"))
    with open(deck, "w") as stream:
        stream.write(f"* outcap bench on {stand_in}\n{PARAMS}.include {os.path.join(CASES, stand_in)}\n{body}")
    return run_deck(deck, BUILD, SPICEINIT, FIGURE_LINE)


def reads(stand_in, outp_ff, outn_ff):
    code, figures, errors, _ = run(stand_in)
    if code != 0 or errors:
        raise AssertionError(f"{stand_in}: exit {code}, {errors}")
    if len(figures) != 2:
        raise AssertionError(f"{stand_in}: {len(figures)} figures, not 2")
    for side, want, got in (("outp", outp_ff, figures[0]), ("outn", outn_ff, figures[1])):
        if abs(got - want) > TOLERANCE * want:
            raise AssertionError(f"{stand_in}: {side} reads {got:g} fF, not {want:g} fF")


# unequal sides in both orders, so neither figure is the other side's
case("30 fF on outp and 45 fF on outn", lambda: reads("stand_in_p30_n45.spice", 30, 45))
case("45 fF on outp and 30 fF on outn", lambda: reads("stand_in_p45_n30.spice", 45, 30))


def off_by_three_percent():
    try:
        reads("stand_in_p30_n45.spice", 31, 45)
    except AssertionError:
        return
    raise AssertionError("31 fF accepted where the stand-in holds 30 fF")


case("a reading 3 % off is refused", off_by_three_percent)


def no_pole():
    code, figures, errors, _ = run("stand_in_no_cap.spice")
    if figures:
        raise AssertionError(f"printed {figures} with no capacitance to find")
    if not errors:
        raise AssertionError(f"exit {code} and no Error line")


case("no pole within the sweep gives no figure", no_pole)


def missing_stand_in():
    code, figures, errors, _ = run("stand_in_absent.spice")
    if figures or (code == 0 and not errors):
        raise AssertionError(f"exit {code}, figures {figures}")


case("a missing netlist gives no figure", missing_stand_in)

finish()
