"""Small harness of the Python tests: case NAME BODY, an expected exception, the closing count."""

import sys

counts = {"passed": 0, "failed": 0}


def case(name, body):
    try:
        body()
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
    print(f"{counts['passed']} passed, {counts['failed']} failed")
    sys.exit(1 if counts["failed"] else 0)
