#!/usr/bin/env python3
"""The junction capacitors of the supply network against the kit's junction diodes in ngspice."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from testlib import case, expect_raises, finish  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "build", "tests", "supply_network")
NETWORK = os.path.join(ROOT, "benches", "subdac", "supply_network.sp")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# Areas and perimeters of the substrate network report's floorplan, in um2 and um
JUNCTIONS = {
    "cdnwell_substrate": ("sky130_fd_pr__model__parasitic__diode_ps2dn", 13500, 480),
    "cpwell_dnwell": ("sky130_fd_pr__model__parasitic__diode_pw2dn", 12720, 467),
}
TOLERANCE = 0.03
REVERSE_BIAS = 1.2
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def capacitors(text):
    """Value in farads of each junction capacitor of the network."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in JUNCTIONS:
            match = re.fullmatch(r"(\d+(?:\.\d+)?)([fpn])", words[-1]) if len(words) == 4 else None
            if not match:
                raise ValueError(f"garbled line '{line}'")
            values[words[0]] = float(match.group(1)) * SUFFIX[match.group(2)]
    missing = sorted(set(JUNCTIONS) - set(values))
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the network")
    return values


def kit_capacitances():
    """Small-signal capacitance of each kit junction diode at 1.2 V of reverse bias, tt, 27 C."""
    os.makedirs(BUILD, exist_ok=True)
    lines = ["* kit junction diodes at the network's areas",
             f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27"]
    for index, (name, (model, area, perimeter)) in enumerate(JUNCTIONS.items()):
        lines += [f"vanode{index} anode{index} 0 dc 0 ac 1", f"vcathode{index} cathode{index} 0 dc {REVERSE_BIAS}",
                  f"x{name} anode{index} cathode{index} {model} area={area} perim={perimeter}"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for index, name in enumerate(JUNCTIONS):
        lines += [f"let {name} = abs(imag(i(vanode{index}))) / (2 * pi * 1e6)", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end"]
    deck = os.path.join(BUILD, "junctions.sp")
    with open(deck, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    with open(os.path.join(BUILD, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=BUILD, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, SPICE_USERINIT_DIR=BUILD, OMP_NUM_THREADS="1"))
    with open(os.path.join(BUILD, "junctions.out"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or any(line.startswith("Error") for line in result.stdout.splitlines()):
        raise AssertionError(f"ngspice exited {result.returncode}; see {BUILD}/junctions.out")
    return {name: float(found[name]) for name in JUNCTIONS}


def agree(network, kit):
    wrong = [f"{name} {network[name]:.4g} F against the kit's {kit[name]:.4g} F" for name in JUNCTIONS
             if abs(network[name] - kit[name]) > TOLERANCE * kit[name]]
    if wrong:
        raise AssertionError(", ".join(wrong))


def read(path):
    with open(path) as stream:
        return stream.read()


case("network junctions against the kit's diodes",
     lambda: agree(capacitors(read(NETWORK)), kit_capacitances()))
case("a junction at half its value fails", lambda: expect_raises(
    AssertionError, "cdnwell_substrate", lambda: agree(
        capacitors(read(os.path.join(CASES, "supply_network_half_junction.sp"))), kit_capacitances())))
case("a missing junction fails", lambda: expect_raises(
    ValueError, "no cpwell_dnwell", lambda: capacitors(read(NETWORK).replace("cpwell_dnwell", "cpwell_removed"))))
case("a garbled junction fails", lambda: expect_raises(
    ValueError, "garbled line", lambda: capacitors("cpwell_dnwell avss avdd 3.46 pF\ncdnwell_substrate a b 1p\n")))
case("2.9 % off passes", lambda: agree({"cdnwell_substrate": 1.029e-12, "cpwell_dnwell": 3e-12},
                                       {"cdnwell_substrate": 1e-12, "cpwell_dnwell": 3e-12}))
case("3.1 % off fails", lambda: expect_raises(
    AssertionError, "cpwell_dnwell", lambda: agree({"cdnwell_substrate": 1e-12, "cpwell_dnwell": 2.907e-12},
                                                   {"cdnwell_substrate": 1e-12, "cpwell_dnwell": 3e-12})))
finish()
