#!/usr/bin/env python3
"""The glitch bench with its substrate resistances scaled by ten, held to the substrate-borne share."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from testlib import case, expect_raises, finish  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "build", "tests", "glitch_sensitivity")
REPORT = os.path.join(ROOT, "doc", "reports", "substrate-network.md")
DECK = os.path.join(ROOT, "benches", "subdac", "glitch.sp")
NO_SUBSTRATE = os.path.join(CASES, "supply_network_no_substrate.sp")

# the row's worst corner in the network report
CORNER = "ss_cold"
SCALES = ("1.0", "10.0")
SHARE_HEADING = "## Substrate-borne share"
NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")


def share_from(text, corner):
    """Substrate-borne share of the corner's row in the report's share table, in pV s."""
    if SHARE_HEADING not in text:
        raise ValueError(f"no '{SHARE_HEADING}' section")
    section = text.split(SHARE_HEADING, 1)[1].split("\n## ", 1)[0]
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in section.splitlines() if line.strip().startswith("|")]
    if len(rows) < 3:
        raise ValueError("no share table")
    header = [cell.lower() for cell in rows[0]]
    columns = [index for index, cell in enumerate(header) if cell.startswith("substrate-borne share")]
    if len(columns) != 1:
        raise ValueError(f"{len(columns)} share columns in {rows[0]}")
    matches = [row for row in rows[2:] if row and row[0] == corner]
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} rows for {corner}")
    row = matches[0]
    if len(row) != len(header) or not NUMBER.match(row[columns[0]]):
        raise ValueError(f"garbled row {row}")
    share = float(row[columns[0]])
    if share <= 0:
        raise ValueError(f"share {share} is not above zero")
    return share


def figures_from(text, bench, corner):
    """The figure, the larger of the two steps, at each substrate scale of one corner in signoff sim's output."""
    line_pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)} substrate_scale=(\S+): (.*)$", re.MULTILINE)
    figures = {}
    for scale, fields in line_pattern.findall(text):
        values = re.findall(r"(?:^|, )glitch_pvs=([^,]+)", fields)
        if scale in figures or len(values) != 1:
            raise ValueError(f"garbled line at scale {scale}: {fields}")
        ends = values[0].split("..")
        if len(ends) > 2 or not all(NUMBER.match(end) for end in ends):
            raise ValueError(f"garbled glitch_pvs={values[0]}")
        figures[scale] = max(float(end) for end in ends)
    missing = [scale for scale in SCALES if scale not in figures]
    if missing:
        raise ValueError(f"no glitch figure at {corner}, scale {', '.join(missing)}")
    return figures


def judge(share, figures):
    """Change of the figure under tenfold substrate resistance, and whether it reaches half the share."""
    change = abs(figures["10.0"] - figures["1.0"])
    return change, change >= 0.5 * share


def simulate(config, bench):
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", CORNER, "--at",
                             "substrate_scale=" + ",".join(SCALES)],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    name = os.path.splitext(os.path.basename(config))[0]
    with open(os.path.join(BUILD, f"{name}.{bench}.out"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise AssertionError(f"signoff sim {config} {bench} exited {result.returncode}")
    return figures_from(result.stdout, bench, CORNER)


def read(path):
    with open(path) as stream:
        return stream.read()


def no_substrate_config():
    """A copy of the glitch bench on the network without its substrate, and a configuration to run it."""
    text = read(DECK)
    replaced = 0
    lines = []
    for line in text.splitlines():
        if line == ".include supply_network.sp":
            line = ".include " + os.path.relpath(NO_SUBSTRATE, BUILD)
            replaced += 1
        elif line == ".include glitch.ctl":
            line = ".include " + os.path.relpath(os.path.join(ROOT, "benches", "subdac", "glitch.ctl"), BUILD)
            replaced += 1
        lines.append(line)
    if replaced != 3:
        raise AssertionError(f"{replaced} include lines replaced in the glitch bench, not 3")
    deck = os.path.join(BUILD, "glitch_no_substrate.sp")
    with open(deck, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    config = os.path.join(BUILD, "no_substrate.toml")
    with open(config, "w") as stream:
        stream.write('include = "signoff/subdac.toml"\n\n[[bench]]\nname = "glitch_no_substrate"\n'
                     f'deck = "{os.path.relpath(deck, ROOT)}"\n')
    return os.path.relpath(config, ROOT)


os.makedirs(BUILD, exist_ok=True)


# the share table
def report_share():
    share = share_from(read(REPORT), CORNER)
    print(f"  substrate-borne share at {CORNER}: {share:g} pV s")


case("share read from the network report", report_share)


def written_share():
    share = share_from(read(os.path.join(CASES, "glitch_report_good.md")), "ss_cold")
    if share != 0.02:
        raise AssertionError(f"share {share}")


case("share read from a written table", written_share)
case("report without the share row", lambda: expect_raises(
    ValueError, "0 rows for ss_cold", lambda: share_from(read(os.path.join(CASES, "glitch_report_no_row.md")),
                                                        "ss_cold")))
case("report with a garbled share", lambda: expect_raises(
    ValueError, "garbled row", lambda: share_from(read(os.path.join(CASES, "glitch_report_garbled.md")),
                                                  "ss_cold")))
case("report without the section", lambda: expect_raises(
    ValueError, "no '## Substrate-borne share' section", lambda: share_from("# Substrate network\n", "ss_cold")))


# signoff sim's lines
def sim_good():
    figures = figures_from(read(os.path.join(CASES, "glitch_sim_good.txt")), "glitch", "ss_cold")
    if figures != {"1.0": 1.2, "10.0": 1.1}:
        raise AssertionError(f"figures {figures}")


case("largest step of each scale", sim_good)
case("output with one scale missing", lambda: expect_raises(
    ValueError, "no glitch figure at ss_cold, scale 10.0", lambda: figures_from(
        read(os.path.join(CASES, "glitch_sim_one_scale.txt")), "glitch", "ss_cold")))
case("output with a garbled figure", lambda: expect_raises(
    ValueError, "garbled glitch_pvs", lambda: figures_from(
        read(os.path.join(CASES, "glitch_sim_garbled.txt")), "glitch", "ss_cold")))


# half the share, just either side, with the tenfold run above and below
def judged(share, first, tenfold, expected):
    change, enough = judge(share, {"1.0": first, "10.0": tenfold})
    if enough != expected:
        raise AssertionError(f"change {change:g} against share {share:g} judged {enough}")


case("change just under half the share", lambda: judged(0.02, 1.2, 1.2 - 0.0099, False))
case("change just over half the share", lambda: judged(0.02, 1.2, 1.2 - 0.0101, True))
case("tenfold run higher, just over", lambda: judged(0.02, 1.2, 1.2 + 0.0101, True))
case("tenfold run higher, just under", lambda: judged(0.02, 1.2, 1.2 + 0.0099, False))


# the bench itself, and the same bench on a network with no substrate, which must not pass
def bench_moves():
    share = share_from(read(REPORT), CORNER)
    figures = simulate("signoff/subdac.toml", "glitch")
    change, enough = judge(share, figures)
    print(f"  {CORNER}: {figures['1.0']:g} pV s, {figures['10.0']:g} pV s with tenfold substrate resistance, "
          f"change {change:g} against half the share {0.5 * share:g}")
    if not enough:
        raise AssertionError("the glitch figure does not follow the substrate")


def no_substrate_stays():
    share = share_from(read(REPORT), CORNER)
    figures = simulate(no_substrate_config(), "glitch_no_substrate")
    change, enough = judge(share, figures)
    print(f"  no substrate at {CORNER}: change {change:g} against half the share {0.5 * share:g}")
    if enough:
        raise AssertionError("a network without a substrate passed the sensitivity test")


case("glitch follows tenfold substrate resistance", bench_moves)
case("network without a substrate fails the sensitivity test", no_substrate_stays)
finish()
