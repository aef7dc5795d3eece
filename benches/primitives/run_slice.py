#!/usr/bin/env python3
"""Run a slice deck on the schematic netlists at the seven corners, outside signoff.

The cascode L can be overridden in the netlist text, which the layout generator would refuse
under 0.35 um; the cascode_l_min study runs this way."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CORNERS = [("tt", "tt", 27), ("tt_cold", "tt", -40), ("tt_hot", "tt", 125), ("ss_cold", "ss", -40),
           ("ss_hot", "ss", 125), ("ff_cold", "ff", -40), ("ff_hot", "ff", 125)]
FIGURES = ["unit_current_ua", "rout_mohm", "margin_source_mv", "margin_cascode_mv", "margin_switch_mv",
           "switch_source_v", "cascode_gate_v", "off_leak_na"]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
CASCODE_LINE = re.compile(r"^(XMcascode .* sky130_fd_pr__nfet_\w+ )L=\S+", re.MULTILINE)
REPLICA_LINE = re.compile(r"^(xcascode .* l=)\S+", re.MULTILINE)


def cells_of(deck):
    return sorted(set(re.findall(r"^x\w+ .* ((?:current_cell|switch_pair)_\w+)$", deck, re.MULTILINE)))


def netlists(deck, netlist_folder, cascode_l):
    text = []
    for cell in cells_of(deck):
        path = os.path.join(netlist_folder, cell + ".spice")
        if not os.path.exists(path):
            raise SystemExit(f"run_slice: no netlist {path}; run make views first")
        netlist = open(path).read()
        if cascode_l is not None and cell.startswith("current_cell"):
            netlist, count = CASCODE_LINE.subn(lambda match: f"{match.group(1)}L={cascode_l}", netlist)
            if count != 1:
                raise SystemExit(f"run_slice: expected one cascode device in {path}, found {count}")
        text.append(netlist)
    return "\n".join(text)


def parse(output):
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"figure {match.group(1)} is '{match.group(2)}', not a number")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError("missing figures: " + " ".join(missing))
    return figures


def least(results, figure):
    """(corner, value) of the least figure over [(corner, figures), ...]."""
    if not results:
        raise ValueError("no results to take the least of")
    corner, figures = min(results, key=lambda item: item[1][figure])
    return corner, figures[figure]


def run(folder, name, process, temp, deck, cells):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "slice.sp")
    title, body = deck.split("\n", 1)
    with open(path, "w") as handle:
        handle.write(f"{title}\n.lib {LIBRARY} {process}\n.option temp={temp}\n.param vdd=1.2\n")
        handle.write(cells + "\n" + body)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=900, cwd=folder)
    with open(os.path.join(folder, "slice.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise RuntimeError(f"{name}: ngspice failed, see {folder}/slice.log")
    return parse(result.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--cascode-l", type=float, help="cascode L in um, in the current cell and its replica")
    parser.add_argument("--netlists", default=os.path.join(ROOT, "build", "netlist"))
    parser.add_argument("--out", required=True, help="run folder, one subfolder a corner")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()

    deck = open(options.deck).read()
    if options.cascode_l is not None:
        deck, count = REPLICA_LINE.subn(lambda match: f"{match.group(1)}{options.cascode_l}", deck)
        if count != 1:
            raise SystemExit(f"run_slice: expected one cascode replica in {options.deck}, found {count}")
    cells = netlists(deck, options.netlists, options.cascode_l)

    with ThreadPoolExecutor(options.jobs) as pool:
        futures = [pool.submit(run, os.path.join(options.out, name), name, process, temp, deck, cells)
                   for name, process, temp in CORNERS]
        results = []
        for (name, _, _), future in zip(CORNERS, futures):
            try:
                results.append((name, future.result()))
            except (RuntimeError, ValueError) as problem:
                print(f"run_slice: {name}: {problem}", file=sys.stderr)
                return 1

    print("corner   " + " ".join(f"{figure:>17s}" for figure in FIGURES))
    for name, figures in results:
        print(f"{name:8s} " + " ".join(f"{figures[figure]:17.4g}" for figure in FIGURES))
    corner, value = least(results, "rout_mohm")
    print(f"least rout_mohm = {value:.4g} at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
