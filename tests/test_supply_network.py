#!/usr/bin/env python3
"""The supply network's junction capacitors against the kit's diodes, and what its parameters change."""

import math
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
BENCHES = [os.path.join(ROOT, "benches", "subdac", name) for name in ("glitch.sp", "psrr.sp")]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# Areas and perimeters of the substrate network report's floorplan, in um2 and um
JUNCTIONS = {
    "cdnwell_substrate": ("sky130_fd_pr__model__parasitic__diode_ps2dn", 13500, 480),
    "cpwell_dnwell": ("sky130_fd_pr__model__parasitic__diode_pw2dn", 12720, 467),
}
TOLERANCE = 0.03
REVERSE_BIAS = 1.2
SUFFIX = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# The junctions that Magic's extraction of the block supplies, and the decoder-to-enclosure path
LUMPED = ("cdnwell_substrate", "cpwell_dnwell", "cnwell_decoder")
PATH = ("rtap_decoder", "rgap_decoder", "rgap_enclosure", "rspread_enclosure")
PATH_SCALE = 10
INSTANCES = {
    "lumped": "lumped_junctions=1",
    "extracted": "lumped_junctions=0",
    "default": "",
    "path": f"lumped_junctions=1 decoder_path_scale={PATH_SCALE}",
}
ELEMENT_LINE = re.compile(r"^\s*\d+ : [rlc]\.x(\w+)\.(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
VALUE = re.compile(r"^(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumkg]?)$")


def capacitors(text):
    """Value in farads of each junction capacitor of the network."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in JUNCTIONS:
            match = re.fullmatch(r"(\d+(?:\.\d+)?)([fpn])|\{(\d+(?:\.\d+)?)([fpn]) \* lumped_junctions\}",
                                 " ".join(words[3:])) if len(words) >= 4 else None
            if not match:
                raise ValueError(f"garbled line '{line}'")
            number, suffix = match.group(1, 2) if match.group(1) else match.group(3, 4)
            values[words[0]] = float(number) * SUFFIX[suffix]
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


def number(text):
    match = VALUE.match(text.lower())
    if not match:
        raise ValueError(f"garbled value '{text}'")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def expanded(network):
    """Nodes and value of every element of each instance in INSTANCES, from ngspice's expanded listing."""
    os.makedirs(BUILD, exist_ok=True)
    lines = ["* the supply network at each setting of its parameters", f".include {network}",
             "vsupply supply 0 1.2"]
    lines += [f"x{name} supply 0 avdd avss dvdd dvss supply_network {settings}".rstrip()
              for name, settings in INSTANCES.items()]
    lines += [".control", "op", "listing expand", ".endc", ".end"]
    deck = os.path.join(BUILD, "instances.sp")
    with open(deck, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    with open(os.path.join(BUILD, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=BUILD, capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, SPICE_USERINIT_DIR=BUILD, OMP_NUM_THREADS="1"))
    with open(os.path.join(BUILD, "instances.out"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0 or any(line.startswith("Error") for line in result.stdout.splitlines()):
        raise AssertionError(f"ngspice exited {result.returncode}; see {BUILD}/instances.out")
    return elements_from(result.stdout)


def elements_from(listing):
    elements = {name: {} for name in INSTANCES}
    for line in listing.splitlines():
        match = ELEMENT_LINE.match(line)
        if match and match.group(1) in elements:
            instance, element, first, second, value = match.groups()
            nodes = tuple(node.removeprefix(f"x{instance}.") for node in (first, second))
            elements[instance][element] = (nodes, number(value))
    empty = [name for name, found in elements.items() if not found]
    if empty:
        raise ValueError(f"no elements of x{', x'.join(empty)} in the listing")
    return elements


def differing(first, second, factors=None):
    """Elements not in both, not on the same nodes, or whose value is not the first's times its factor."""
    factors = factors or {}
    names = sorted(set(first) | set(second))
    return [name for name in names if name not in first or name not in second or first[name][0] != second[name][0]
            or not math.isclose(second[name][1], first[name][1] * factors.get(name, 1), rel_tol=1e-9)]


def junctions_gated(elements):
    """lumped_junctions at 0 (also the default) takes out exactly the lumped junctions, and at 1 keeps them."""
    lumped, extracted = elements["lumped"], elements["extracted"]
    problems = [f"{name} is not in the network" for name in LUMPED if name not in lumped or name not in extracted]
    problems += [f"{name} is {lumped[name][1]:g} F with the lumped junctions" for name in LUMPED
                 if name in lumped and lumped[name][1] <= 0]
    problems += [f"{name} is {extracted[name][1]:g} F without the lumped junctions" for name in LUMPED
                 if name in extracted and extracted[name][1] != 0]
    problems += [f"{name} changes with lumped_junctions" for name in differing(lumped, extracted)
                 if name not in LUMPED]
    problems += [f"{name} differs between the default and lumped_junctions=0"
                 for name in differing(extracted, elements["default"])]
    if problems:
        raise AssertionError(", ".join(problems))


def path_scaled(elements):
    """decoder_path_scale multiplies exactly the decoder-to-enclosure resistances."""
    missing = [name for name in PATH if name not in elements["lumped"]]
    wrong = differing(elements["lumped"], elements["path"], {name: PATH_SCALE for name in PATH})
    if missing or wrong:
        raise AssertionError(", ".join([f"{name} is not in the network" for name in missing]
                                       + [f"{name} does not follow decoder_path_scale" for name in wrong]))


def bench_default(text):
    """A bench's network instance takes lumped_junctions from a .param of 0, the extracted block's value."""
    cards = re.sub(r"\n\+", " ", text).splitlines()
    defaults = [value for card in cards if card.lower().startswith(".param")
                for value in re.findall(r"\blumped_junctions\s*=\s*(\S+)", card)]
    if defaults != ["0"]:
        raise ValueError(f"lumped_junctions set to {defaults or 'nothing'} by the bench's .param lines, not to 0")
    instances = [card for card in cards if card.lower().startswith("xnetwork ")]
    if len(instances) != 1 or "lumped_junctions={lumped_junctions}" not in instances[0].split():
        raise ValueError("the network instance does not take lumped_junctions from the bench")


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


# lumped_junctions and decoder_path_scale
def case_network(name):
    return os.path.relpath(os.path.join(CASES, name), BUILD)


network_elements = {}


def network_listed():
    network_elements.update(expanded(os.path.relpath(NETWORK, BUILD)))
    written = {line.split()[0].lower() for line in read(NETWORK).splitlines()
               if re.match(r"[rlc]\w*\s", line, re.I)}
    short = {name: sorted(written - set(found)) for name, found in network_elements.items()
             if set(found) != written}
    if short:
        raise AssertionError(f"elements missing from the listing: {short}")
    print(f"  {len(written)} elements in each of {len(network_elements)} instances")


case("network listed at each setting", network_listed)
case("lumped_junctions takes out exactly the three junctions", lambda: junctions_gated(network_elements))
case("decoder_path_scale scales exactly the decoder-to-enclosure path", lambda: path_scaled(network_elements))
case("a junction that ignores lumped_junctions fails", lambda: expect_raises(
    AssertionError, "cnwell_decoder is 1e-13 F without the lumped junctions",
    lambda: junctions_gated(expanded(case_network("supply_network_ungated_junction.sp")))))
case("a resistor taken out with the junctions fails", lambda: expect_raises(
    AssertionError, "rtap_die changes with lumped_junctions",
    lambda: junctions_gated(expanded(case_network("supply_network_gated_die_tap.sp")))))
case("a missing junction fails the parameter test", lambda: expect_raises(
    AssertionError, "cnwell_decoder is not in the network",
    lambda: junctions_gated(expanded(case_network("supply_network_no_decoder_junction.sp")))))
case("a scaled die tap fails", lambda: expect_raises(
    AssertionError, "rtap_die does not follow decoder_path_scale",
    lambda: path_scaled(expanded(case_network("supply_network_scaled_die_tap.sp")))))
case("an unscaled spreading resistance fails", lambda: expect_raises(
    AssertionError, "rspread_enclosure does not follow decoder_path_scale",
    lambda: path_scaled(expanded(case_network("supply_network_unscaled_spread.sp")))))
case("a listing without the instances fails", lambda: expect_raises(
    ValueError, "no elements of xlumped", lambda: elements_from("    12 : r.xother.rpin_avdd supply a 2.5\n")))
case("a garbled value in the listing fails", lambda: expect_raises(
    ValueError, "garbled value", lambda: elements_from("    12 : r.xlumped.rpin_avdd supply a 2.5ohm\n")))


# the benches' own setting
for bench in BENCHES:
    case(f"{os.path.basename(bench)} defaults to the extracted block",
         lambda bench=bench: bench_default(read(bench)))
case("a bench that defaults to the lumped junctions fails", lambda: expect_raises(
    ValueError, "set to ['1']", lambda: bench_default(
        read(BENCHES[1]).replace(".param lumped_junctions = 0", ".param lumped_junctions = 1"))))
case("a bench that does not pass the setting on fails", lambda: expect_raises(
    ValueError, "does not take lumped_junctions", lambda: bench_default(
        read(BENCHES[0]).replace(" lumped_junctions={lumped_junctions}", ""))))
case("a bench with no setting fails", lambda: expect_raises(
    ValueError, "set to nothing", lambda: bench_default(
        read(BENCHES[1]).replace(".param lumped_junctions = 0\n", ""))))
finish()
