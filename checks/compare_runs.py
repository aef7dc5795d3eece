#!/usr/bin/env python3
"""Compare the figures that two sign-off runs' benches printed, run by run, within set tolerances."""
import argparse
import math
import re
import sys
from pathlib import Path

# unit deviations and their spread in %, INL and DNL in LSB; everything else relative
ABSOLUTE = [(re.compile(r"unit\d*_dev_pct|unit_spread_pct"), 1e-4), (re.compile(r"inl_lsb|dnl_lsb"), 1e-6)]
RELATIVE = 1e-6
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")


class Unreadable(Exception):
    pass


def figures(log):
    """The (name, value) pairs that a run's log printed, in order."""
    if not log.is_file():
        raise Unreadable(f"{log}: no run.log")
    found = []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise Unreadable(f"{log}: '{line.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise Unreadable(f"{log}: '{line.strip()}' is not finite")
        found.append((match[1], value))
    if not found:
        raise Unreadable(f"{log}: no figures")
    return found


def tolerance(name, before, after):
    """(allowed difference, 'abs' or 'rel') for one figure."""
    for pattern, limit in ABSOLUTE:
        if pattern.fullmatch(name):
            return limit, "abs"
    return RELATIVE * max(abs(before), abs(after)), "rel"


def compare(before_root, after_root, benches):
    """Rows of (bench, runs, figures, worst ratio, worst text) and a list of failures."""
    rows = []
    failures = []
    for bench in benches:
        before_bench = before_root / bench
        after_bench = after_root / bench
        if not before_bench.is_dir():
            failures.append(f"{bench}: no runs in {before_root}")
            continue
        runs = sorted(path.name for path in before_bench.iterdir() if path.is_dir())
        if not runs:
            failures.append(f"{bench}: no runs in {before_bench}")
            continue
        count = 0
        worst = (-1.0, "")
        for run in runs:
            try:
                old = figures(before_bench / run / "run.log")
                new = figures(after_bench / run / "run.log")
            except Unreadable as error:
                failures.append(f"{bench}: {error}")
                continue
            if [name for name, _ in old] != [name for name, _ in new]:
                failures.append(f"{bench}/{run}: the runs printed different figures")
                continue
            for (name, first), (_, second) in zip(old, new):
                count += 1
                allowed, kind = tolerance(name, first, second)
                difference = abs(second - first)
                ratio = difference / allowed if allowed > 0 else (0.0 if difference == 0 else math.inf)
                text = f"{run} {name} {first:.9g} -> {second:.9g} ({kind} {allowed:.3g})"
                if ratio > worst[0]:
                    worst = (ratio, text)
                if ratio > 1:
                    failures.append(f"{bench}/{run}: {name} moved from {first:.9g} to {second:.9g}, more than {allowed:.3g}")
        extra = sorted(path.name for path in after_bench.iterdir() if path.is_dir()) if after_bench.is_dir() else []
        for run in sorted(set(extra) - set(runs)):
            failures.append(f"{bench}/{run}: only in {after_root}")
        rows.append((bench, len(runs), count, worst[0], worst[1]))
    return rows, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", type=Path, help="a spec folder of a sign-off run, build/signoff/NAME/spec")
    parser.add_argument("after", type=Path)
    parser.add_argument("benches", nargs="+")
    arguments = parser.parse_args(argv)
    rows, failures = compare(arguments.before, arguments.after, arguments.benches)
    print("| Bench | Runs | Figures | Largest difference over its tolerance | Where |")
    print("|---|---|---|---|---|")
    for bench, runs, count, ratio, text in rows:
        print(f"| `{bench}` | {runs} | {count} | {max(ratio, 0):.3g} | {text} |")
    for failure in failures:
        print(f"FAIL {failure}")
    print("compare runs: " + ("agree" if not failures else f"{len(failures)} failures"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
