#!/usr/bin/env python3
"""The run comparison on small spec folders made from two case logs."""

import os
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "checks"))
from testlib import case, finish  # noqa: E402
from compare_runs import compare  # noqa: E402
from pathlib import Path  # noqa: E402

CASES = Path(ROOT, "tests", "cases")
BUILD = Path(ROOT, "build", "tests", "compare_runs")
MC = (CASES / "compare_runs_mc.txt").read_text()
DC = (CASES / "compare_runs_dc.txt").read_text()


def tree(name, runs):
    """A spec folder: {bench/run: log text}."""
    root = BUILD / name
    shutil.rmtree(root, ignore_errors=True)
    for where, text in runs.items():
        folder = root / where
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "run.log").write_text(text)
    return root


def changed(text, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line for line in text.split("\n")]
    return "\n".join(lines)


def pair(after_runs, before_runs=None):
    before = tree("before", before_runs or {"mc/tt_sample_1": MC, "mc/tt_sample_2": MC, "dc/tt": DC})
    after = tree("after", after_runs)
    return compare(before, after, ["mc", "dc"])


def agree(after_runs, before_runs=None):
    rows, failures = pair(after_runs, before_runs)
    assert not failures, failures
    return rows


def disagree(after_runs, text):
    _, failures = pair(after_runs)
    assert any(text in failure for failure in failures), failures


def same():
    rows = agree({"mc/tt_sample_1": MC, "mc/tt_sample_2": MC, "dc/tt": DC})
    assert [(bench, runs, count) for bench, runs, count, _, _ in rows] == [("mc", 2, 18), ("dc", 1, 6)], rows


def unit_just_inside():
    agree({"mc/tt_sample_1": changed(MC, "unit3_dev_pct", -0.469234 + 0.99e-4), "mc/tt_sample_2": MC, "dc/tt": DC})


def unit_just_past():
    disagree({"mc/tt_sample_1": changed(MC, "unit3_dev_pct", -0.469234 + 1.01e-4), "mc/tt_sample_2": MC,
              "dc/tt": DC}, "unit3_dev_pct moved")


def spread_just_past():
    disagree({"mc/tt_sample_1": MC, "mc/tt_sample_2": MC,
              "dc/tt": changed(DC, "unit_spread_pct", 0.00512711 + 1.01e-4)}, "unit_spread_pct moved")


def inl_just_past():
    disagree({"mc/tt_sample_1": MC, "mc/tt_sample_2": changed(MC, "inl_lsb", 0.00469975 + 1.01e-6),
              "dc/tt": DC}, "inl_lsb moved")


def relative_just_inside():
    agree({"mc/tt_sample_1": MC, "mc/tt_sample_2": MC,
           "dc/tt": changed(DC, "supply_current_ua", 100.338 * (1 + 0.99e-6))})


def relative_just_past():
    disagree({"mc/tt_sample_1": MC, "mc/tt_sample_2": MC,
              "dc/tt": changed(DC, "supply_current_ua", 100.338 * (1 + 1.01e-6))}, "supply_current_ua moved")


def relative_downward():
    disagree({"mc/tt_sample_1": MC, "mc/tt_sample_2": MC,
              "dc/tt": changed(DC, "margin_source_mv", 57.8013 * (1 - 1.01e-6))}, "margin_source_mv moved")


def worst_either_order():
    small = changed(MC, "unit2_dev_pct", 0.181904 + 0.3e-4)
    large = changed(MC, "unit2_dev_pct", 0.181904 + 0.8e-4)
    for first, second in ((small, large), (large, small)):
        rows = agree({"mc/tt_sample_1": first, "mc/tt_sample_2": second, "dc/tt": DC})
        ratio, text = rows[0][3], rows[0][4]
        assert abs(ratio - 0.8) < 1e-6, (ratio, text)
        expected = "tt_sample_2" if first is small else "tt_sample_1"
        assert text.startswith(expected), text


def missing_run():
    disagree({"mc/tt_sample_1": MC, "dc/tt": DC}, "no run.log")


def missing_log():
    disagree({"mc/tt_sample_1": MC, "mc/tt_sample_2": None, "dc/tt": DC}, "no run.log")


def extra_run():
    disagree({"mc/tt_sample_1": MC, "mc/tt_sample_2": MC, "mc/tt_sample_3": MC, "dc/tt": DC}, "only in")


def garbled_value():
    disagree({"mc/tt_sample_1": changed(MC, "dnl_lsb", "0.0046x"), "mc/tt_sample_2": MC, "dc/tt": DC},
             "is not a number")


def not_finite():
    disagree({"mc/tt_sample_1": MC, "mc/tt_sample_2": changed(MC, "dnl_lsb", "nan"), "dc/tt": DC},
             "is not finite")


def figure_missing():
    lines = [line for line in MC.split("\n") if not line.startswith("unit7_dev_pct")]
    disagree({"mc/tt_sample_1": "\n".join(lines), "mc/tt_sample_2": MC, "dc/tt": DC}, "different figures")


def no_figures():
    disagree({"mc/tt_sample_1": "Note: nothing printed\n", "mc/tt_sample_2": MC, "dc/tt": DC}, "no figures")


def bench_absent():
    before = tree("before", {"mc/tt_sample_1": MC})
    after = tree("after", {"mc/tt_sample_1": MC})
    _, failures = compare(before, after, ["mc", "step"])
    assert any("step: no runs" in failure for failure in failures), failures


for name, body in [("identical runs agree", same), ("a unit deviation 0.99e-4 % off agrees", unit_just_inside),
                   ("a unit deviation 1.01e-4 % off fails", unit_just_past),
                   ("the spread 1.01e-4 % off fails", spread_just_past),
                   ("INL 1.01e-6 LSB off fails", inl_just_past),
                   ("a current 0.99e-6 off relative agrees", relative_just_inside),
                   ("a current 1.01e-6 off relative fails", relative_just_past),
                   ("a margin 1.01e-6 low relative fails", relative_downward),
                   ("the worst difference is found in either order", worst_either_order),
                   ("a run missing after fails", missing_run), ("a run without a log fails", missing_log),
                   ("a run only after fails", extra_run), ("a garbled value fails", garbled_value),
                   ("a value that is not finite fails", not_finite),
                   ("a figure missing after fails", figure_missing), ("a log without figures fails", no_figures),
                   ("a bench with no runs fails", bench_absent)]:
    case(name, body)
finish()
