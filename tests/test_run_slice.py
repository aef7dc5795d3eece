#!/usr/bin/env python3
"""Tests of the slice runner's parsing, least pick and cascode override."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "primitives"))
import run_slice  # noqa: E402
from testlib import case, expect_raises, finish  # noqa: E402

GOOD = "\n".join(f"{name} = 1.5" for name in run_slice.FIGURES)


def parse_good():
    figures = run_slice.parse("ngspice banner\n" + GOOD + "\n")
    assert figures["rout_mohm"] == 1.5, figures


def parse_missing():
    text = GOOD.replace("rout_mohm = 1.5", "")
    expect_raises(ValueError, "missing figures: rout_mohm", lambda: run_slice.parse(text))


def parse_garbled():
    text = GOOD.replace("rout_mohm = 1.5", "rout_mohm = 1.5.2")
    expect_raises(ValueError, "not a number", lambda: run_slice.parse(text))


def least_both_orders():
    first = [("tt", {"rout_mohm": 48.9}), ("ff_hot", {"rout_mohm": 7.4})]
    assert run_slice.least(first, "rout_mohm") == ("ff_hot", 7.4)
    assert run_slice.least(list(reversed(first)), "rout_mohm") == ("ff_hot", 7.4)


def least_empty():
    expect_raises(ValueError, "no results", lambda: run_slice.least([], "rout_mohm"))


def cascode_override():
    netlist = ("XMcascode d cg m vsub sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 m=1\n"
               "XMsource m g s vsub sky130_fd_pr__nfet_01v8_lvt L=12.6 W=25.2 nf=4 m=1\n")
    changed, count = run_slice.CASCODE_LINE.subn(lambda match: f"{match.group(1)}L=0.15", netlist)
    assert count == 1
    assert "L=0.15 W=8" in changed and "L=12.6 W=25.2" in changed, changed


case("parse_good", parse_good)
case("parse_missing", parse_missing)
case("parse_garbled", parse_garbled)
case("least_both_orders", least_both_orders)
case("least_empty", least_empty)
case("cascode_override", cascode_override)
finish()
