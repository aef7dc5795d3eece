"""Small harness of the Python tests: case NAME BODY, an expected exception, listed misses, the closing count."""

import os
import subprocess
import sys

counts = {"passed": 0, "failed": 0, "missed": 0}


class ListedMiss(Exception):
    """A case that is known to fall short, printed and counted apart; it fails nothing."""


def case(name, body):
    try:
        body()
    except ListedMiss as miss:
        print(f"listed miss: {name}: {miss}")
        counts["missed"] += 1
    except Exception as problem:  # a failing case is printed and counted
        print(f"FAIL {name}: {problem!r}")
        counts["failed"] += 1
    else:
        print(f"PASS {name}")
        counts["passed"] += 1


def expect_raises(kind, text, body):
    try:
        body()
    except kind as problem:
        if text not in str(problem):
            raise AssertionError(f"'{problem}' does not say '{text}'")
        return
    raise AssertionError("no exception")


def finish():
    misses = counts["missed"]
    listed = f", {misses} listed miss" + "es" * (misses > 1) if misses else ""
    print(f"{counts['passed']} passed, {counts['failed']} failed{listed}")
    sys.exit(1 if counts["failed"] else 0)


def run_deck(path, build, spiceinit, figure_line):
    """One batch ngspice run of a case deck in build: exit status, figures, Error and Warning lines."""
    os.makedirs(build, exist_ok=True)
    with open(os.path.join(build, ".spiceinit"), "w") as stream:
        stream.write(spiceinit)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=build)
    result = subprocess.run(["ngspice", "-b", path], cwd=build, capture_output=True,
                            text=True, timeout=60, env=environment)
    output = result.stdout + result.stderr
    with open(os.path.join(build, os.path.basename(path).replace(".sp", ".out")), "w") as stream:
        stream.write(output)
    figures = [float(value) for value in figure_line.findall(result.stdout)]
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    warnings = [line for line in output.splitlines() if line.startswith("Warning")]
    return result.returncode, figures, errors, warnings
