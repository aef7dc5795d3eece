#!/usr/bin/env python3
"""Gathers the stage-network runs into one table, with the input pair at each run's least summing node."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PAIR_DECK = os.path.join(ROOT, "studies", "stage-network", "input_pair.sp")
KIT_LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
UNSETTLED = "Error: settle.ctl finds vdiff still outside the band"
PARAMETERS = ("gm_scale", "rdump", "vterm", "vreset")

STAGE_FIGURES = ["dac_min_v", "dac_max_v", "dac_gain_error_pct", "dac_gain_signed_pct", "phase_margin_deg",
                 "crossover_mhz", "summing_min_v", "summing_cm_min_v", "summing_cm_max_v", "summing_end_min_v",
                 "summing_cm_end_v", "residue1_mv", "residue2_mv", "residue3_mv", "residue4_mv",
                 "input_current_peak_ua"]
PAIR_FIGURES = ["input_source_v", "tail_vdsat_v", "tail_margin_mv", "tail_margin_tied_mv"]
COLUMNS = (["candidate", "corner", "gm_scale", "stage_settle_2_ns", "stage_settle_3_ns"] + STAGE_FIGURES
           + PAIR_FIGURES)


class CollectError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CollectError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise CollectError(f"{where}: '{text}' is not a finite number")
    return value


def read_figures(log_path):
    """Every "name = number" line of an ngspice log, each name with its values in order."""
    try:
        with open(log_path) as stream:
            lines = stream.read().splitlines()
    except OSError as problem:
        raise CollectError(f"{log_path}: {problem.strerror}") from None
    figures = {}
    unsettled = 0
    for line in lines:
        if line.startswith("Error"):
            if line.startswith(UNSETTLED):
                unsettled += 1
                continue
            raise CollectError(f"{log_path}: {line}")
        match = FIGURE_LINE.match(line)
        if match:
            name, text = match.groups()
            figures.setdefault(name, []).append(number(text, f"{log_path}: {name}"))
    return figures, unsettled


def stage_row(log_path):
    figures, unsettled = read_figures(log_path)
    row = {}
    for name in STAGE_FIGURES:
        values = figures.get(name)
        if not values:
            raise CollectError(f"{log_path}: no {name}")
        if len(values) != 1:
            raise CollectError(f"{log_path}: {name} printed {len(values)} times")
        row[name] = values[0]

    # settle.ctl prints a figure or an Error for each of the two steps
    settles = figures.get("stage_settle_ns", [])
    if len(settles) + unsettled != 2:
        raise CollectError(f"{log_path}: {len(settles)} settling figures and {unsettled} unsettled steps")
    if unsettled:
        row["stage_settle_2_ns"] = row["stage_settle_3_ns"] = "unsettled"
        if len(settles) == 1:
            raise CollectError(f"{log_path}: one step settled and one did not, which the table cannot place")
    else:
        row["stage_settle_2_ns"], row["stage_settle_3_ns"] = settles
    return row


def split_run_name(name, corners):
    """A run folder is CORNER or CORNER_PARAMETER_VALUE..., as signoff sim names it."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, {}
        if name.startswith(corner + "_"):
            rest = name[len(corner) + 1:]
            settings = {}
            pattern = re.compile(r"(" + "|".join(PARAMETERS) + r")_([-0-9.e]+)(?:_|$)")
            position = 0
            while position < len(rest):
                match = pattern.match(rest, position)
                if not match:
                    break
                settings[match.group(1)] = number(match.group(2), name)
                position = match.end()
            if position == len(rest):
                return corner, settings
    raise CollectError(f"run folder {name} names no corner of the configuration")


def read_corners(limits_path):
    try:
        with open(limits_path, "rb") as stream:
            limits = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise CollectError(f"{limits_path}: {problem}") from None
    corners = {}
    for corner in limits.get("corner", []):
        corners[corner["name"]] = (corner["process"], corner["temp"])
    if not corners:
        raise CollectError(f"{limits_path}: no corners")
    return corners


def pair_margin(work, label, corner, process, temp, gate, spiceinit):
    deck = os.path.join(work, f"{label}.{corner}.sp")
    # ngspice would read 0.7x as 0.7
    gate = number(str(gate), f"{label} at {corner}: gate")
    with open(deck, "w") as stream:
        stream.write(f"* input pair of {label} at {corner}, gate at {gate} V\n")
        stream.write(f".lib {KIT_LIBRARY} {process}\n.temp {temp}\n.param gate={gate}\n")
        stream.write(f".include {PAIR_DECK}\n.end\n")
    # ngspice runs in the work folder, so a relative folder would silently lose the .spiceinit
    spiceinit = os.path.abspath(spiceinit)
    if not os.path.isfile(os.path.join(spiceinit, ".spiceinit")):
        raise CollectError(f"{spiceinit}: no .spiceinit")
    environment = dict(os.environ, SPICE_USERINIT_DIR=spiceinit)
    result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True, timeout=300,
                            env=environment)
    log_path = deck.replace(".sp", ".log")
    with open(log_path, "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CollectError(f"{log_path}: ngspice exited {result.returncode}")
    figures, unsettled = read_figures(log_path)
    row = {}
    for name in PAIR_FIGURES:
        values = figures.get(name)
        if not values or len(values) != 1 or unsettled:
            raise CollectError(f"{log_path}: no single {name}")
        row[name] = values[0]
    return row


def collect(runs, corners, work, spiceinit, jobs):
    """runs: (label, folder of one bench's runs) pairs; returns the table's rows."""
    rows = []
    for label, folder in runs:
        try:
            names = sorted(os.listdir(folder))
        except OSError as problem:
            raise CollectError(f"{folder}: {problem.strerror}") from None
        if not names:
            raise CollectError(f"{folder}: no runs")
        for name in names:
            corner, settings = split_run_name(name, corners)
            row = {"candidate": label, "corner": corner, "gm_scale": settings.get("gm_scale", 1.0)}
            row.update(stage_row(os.path.join(folder, name, "run.log")))
            rows.append(row)

    os.makedirs(work, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = []
        for row in rows:
            process, temp = corners[row["corner"]]
            tag = row["candidate"] + ("" if row["gm_scale"] == 1.0 else f".gm{row['gm_scale']}")
            futures.append(pool.submit(pair_margin, work, tag, row["corner"], process, temp,
                                       row["summing_min_v"], spiceinit))
        for row, future in zip(rows, futures):
            row.update(future.result())
    return rows


def write_table(path, rows, started):
    order = {name: index for index, name in enumerate(["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot",
                                                        "ff_cold", "ff_hot"])}
    rows = sorted(rows, key=lambda row: (row["candidate"], row["gm_scale"], order.get(row["corner"], 99)))
    with open(path + ".new", "w") as stream:
        stream.write(f"# Generated by studies/stage-network/run.sh (collect.py) from its runs of {started}; "
                     "do not edit.\n")
        stream.write(",".join(COLUMNS) + "\n")
        for row in rows:
            cells = []
            for column in COLUMNS:
                value = row[column]
                cells.append(f"{value:.6g}" if isinstance(value, float) else str(value))
            stream.write(",".join(cells) + "\n")
    os.replace(path + ".new", path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", required=True)
    parser.add_argument("--started", required=True, help="UTC time of the runs, for the table's first line")
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "subdac.limits.toml"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "stage-network", "pair"))
    parser.add_argument("--spiceinit", required=True, help="folder of the .spiceinit for the input pair runs")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("runs", nargs="+", metavar="LABEL=FOLDER")
    arguments = parser.parse_args()
    try:
        runs = []
        for text in arguments.runs:
            label, separator, folder = text.partition("=")
            if not separator or not label or not folder:
                raise CollectError(f"'{text}' is not LABEL=FOLDER")
            runs.append((label, folder))
        corners = read_corners(arguments.limits)
        rows = collect(runs, corners, arguments.work, arguments.spiceinit, arguments.jobs)
        write_table(arguments.output, rows, arguments.started)
    except CollectError as problem:
        print(f"Error: {problem}", file=sys.stderr)
        sys.exit(1)
    print(f"{len(rows)} runs into {arguments.output}")


if __name__ == "__main__":
    main()
