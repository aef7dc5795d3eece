#!/usr/bin/env python3
"""Fit the sizing script's device model to the kit's models in ngspice and write sizing/devices.tcl."""

import math
import os
import subprocess
import sys
import tempfile

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CORNERS = [("tt", "tt", 27), ("tt_cold", "tt", -40), ("tt_hot", "tt", 125), ("ss_cold", "ss", -40),
           ("ss_hot", "ss", 125), ("ff_cold", "ff", -40), ("ff_hot", "ff", 125)]
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
REFERENCES = ((4.0, 0.35), (4.0, 1.0), (8.0, 4.0))
SOURCE_VOLTAGES = (0.0, 0.5)
EARLY_LENGTHS = (0.35, 0.5, 1.0, 2.0, 5.0, 20.0)
EARLY_CURRENT = 10e-6
EARLY_VOLTAGES = (0.2, 0.25, 0.3, 0.4, 0.6)
BOLTZMANN_OVER_Q = 8.617333e-5
SURFACE_POTENTIAL = 0.8


def early_points():
    return [(length, drain) for drain in EARLY_VOLTAGES for length in EARLY_LENGTHS]


def deck(process, temp, folder):
    lines = ["* device fit for the sizing script",
             f".lib {LIBRARY} {process}",
             f".option temp={temp}",
             "vg g 0 0"]
    for index, source in enumerate(SOURCE_VOLTAGES):
        lines += [f"vs{index} s{index} 0 {source}", f"vd{index} d{index} 0 {source + 0.6}"]
        for reference, (width, length) in enumerate(REFERENCES):
            lines.append(f"xf{reference}{index} d{index} g s{index} 0 {DEVICE} w={width} l={length}")

    # each Early device is held at the current and drain voltage by its own gate servo
    for index, (length, drain) in enumerate(early_points()):
        lines += [f"ie{index} 0 e{index} {EARLY_CURRENT}",
                  f"ee{index} eg{index} 0 e{index} ex{index} 1000",
                  f"vex{index} ex{index} 0 {drain}",
                  f"xe{index} e{index} eg{index} 0 0 {DEVICE} w={2 * length} l={length}"]

    probes = []
    for reference in range(len(REFERENCES)):
        for index in range(len(SOURCE_VOLTAGES)):
            probes += [f"@m.xf{reference}{index}.m{DEVICE}[id]", f"@m.xf{reference}{index}.m{DEVICE}[vdsat]"]
    early = " ".join(f"@m.xe{index}.m{DEVICE}[gds]" for index in range(len(early_points())))
    lines += [".control",
              "save " + " ".join(probes),
              "dc vg 0 1.2 0.005",
              f"wrdata {folder}/sweep.txt " + " ".join(probes),
              "reset",
              "save all " + early,
              "op",
              "print " + early,
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(process, temp):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "fit.sp")
        with open(path, "w") as handle:
            handle.write(deck(process, temp, folder))
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=600)
        if result.returncode != 0 or not os.path.exists(os.path.join(folder, "sweep.txt")):
            sys.exit(f"characterise: ngspice failed at {process} {temp} C\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        sweep = numpy.loadtxt(os.path.join(folder, "sweep.txt"))
    gds = {}
    for line in result.stdout.splitlines():
        if line.startswith("@m.xe") and "[gds]" in line:
            index = int(line[5:line.index(".", 5)])
            gds[early_points()[index]] = float(line.split("=")[1])
    if len(gds) != len(early_points()):
        sys.exit(f"characterise: missing output conductance at {process} {temp} C")
    return sweep, gds


def ekv_current(params, gate_source, thermal, ratio):
    threshold, slope, transconductance = params
    specific = 2 * slope * transconductance * ratio * thermal ** 2
    return specific * numpy.log1p(numpy.exp((gate_source - threshold) / (2 * slope * thermal))) ** 2


def least_squares(residual, params):
    # Levenberg-Marquardt
    params = numpy.array(params, dtype=float)
    damping = 1e-3
    error = residual(params)
    for _ in range(300):
        jacobian = numpy.empty((len(error), len(params)))
        for column in range(len(params)):
            step = numpy.zeros(len(params))
            step[column] = 1e-6 * max(abs(params[column]), 1e-3)
            jacobian[:, column] = (residual(params + step) - error) / step[column]
        normal = jacobian.T @ jacobian
        update = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)), -jacobian.T @ error)
        trial = params + update
        trial_error = residual(trial)
        if numpy.sum(trial_error ** 2) < numpy.sum(error ** 2):
            params, error, damping = trial, trial_error, damping / 3
        else:
            damping *= 5
        if numpy.max(numpy.abs(update / params)) < 1e-9:
            break
    return params, math.sqrt(numpy.mean(error ** 2))


def columns(sweep, reference, index):
    column = 4 * (reference * len(SOURCE_VOLTAGES) + index)
    gate = sweep[:, column]
    current = sweep[:, column + 1]
    keep = (current > 1e-7) & (current < 5e-5)
    return gate[keep] - SOURCE_VOLTAGES[index], current[keep], sweep[:, column + 3][keep]


def fit(sweep, temp, reference):
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    width, length = REFERENCES[reference]
    ratio = width / length

    # threshold, slope factor and KP with the source on the body
    gate_source, current, saturation = columns(sweep, reference, 0)
    params, rms = least_squares(
        lambda values: numpy.log(ekv_current(values, gate_source, thermal, ratio)) - numpy.log(current),
        [0.4, 1.3, 3e-4])
    threshold, slope, transconductance = params

    # threshold with the source 0.5 V above the body, the rest held
    lifted_gate_source, lifted_current, _ = columns(sweep, reference, 1)
    lifted, lifted_rms = least_squares(
        lambda values: numpy.log(ekv_current([values[0], slope, transconductance], lifted_gate_source, thermal, ratio))
        - numpy.log(lifted_current), [threshold + 0.1])
    rms = max(rms, lifted_rms)
    if rms > 0.1:
        sys.exit(f"characterise: the current fit of {width:g}/{length:g} is off by {rms:.3f} in log current at {temp} C")
    body = (lifted[0] - threshold) / (math.sqrt(SURFACE_POTENTIAL + SOURCE_VOLTAGES[1]) - math.sqrt(SURFACE_POTENTIAL))

    # saturation voltage in the EKV form, its offset fitted to the kit's vdsat
    specific = 2 * slope * transconductance * ratio * thermal ** 2
    inversion = current / specific
    window = (inversion > 0.3) & (inversion < 30)
    offset = numpy.mean((saturation[window] - 2 * thermal * numpy.sqrt(inversion[window] + 0.25)) / thermal)
    return threshold, slope, transconductance, body, offset, rms


def main():
    output = os.path.join(ROOT, "sizing", "devices.tcl")
    fits = {reference: [] for reference in range(len(REFERENCES))}
    early_rows = []
    for name, process, temp in CORNERS:
        sweep, gds = simulate(process, temp)
        for reference, (width, length) in enumerate(REFERENCES):
            threshold, slope, transconductance, body, offset, rms = fit(sweep, temp, reference)
            fits[reference].append(
                f"        {name} {{temp {temp} vt0 {threshold:.4f} n {slope:.4f} kp {transconductance:.4e} "
                f"gamma {body:.4f} vdsat_offset {offset:.3f}}}")
            print(f"{name:8s} {width:g}/{length:g}  vt0 {threshold:.3f} V  n {slope:.3f}  "
                  f"kp {transconductance * 1e6:.1f} uA/V2  gamma {body:.3f}  vdsat offset {offset:.2f} UT  rms {rms:.3f}")
        tables = []
        for drain in EARLY_VOLTAGES:
            table = " ".join(f"{length:g} {EARLY_CURRENT / gds[(length, drain)]:.4g}" for length in EARLY_LENGTHS)
            tables.append(f"{drain:g} {{{table}}}")
        early_rows.append(f"        {name} {{{' '.join(tables)}}}")
    with open(output, "w") as handle:
        handle.write("# Generated by sizing/characterise.py from the kit's nfet_01v8_lvt models; do not edit.\n")
        handle.write("# EKV fits by reference length, source-referred, the threshold lifted by\n")
        handle.write("# gamma (sqrt(0.8 + vsb) - sqrt(0.8)); Early voltage in V by drain voltage and length\n"
                     f"# at W/L = 2 and {EARLY_CURRENT * 1e6:g} uA.\n")
        handle.write("set devices [dict create nfet_01v8_lvt [dict create \\\n")
        handle.write("    fits [dict create \\\n")
        for reference, (width, length) in enumerate(REFERENCES):
            handle.write(f"      {length:g} [dict create \\\n")
            handle.write(" \\\n".join(fits[reference]))
            handle.write(" \\\n      ] \\\n")
        handle.write("    ] \\\n    early [dict create \\\n")
        handle.write(" \\\n".join(early_rows))
        handle.write(" \\\n    ] \\\n]]\n")


if __name__ == "__main__":
    main()
