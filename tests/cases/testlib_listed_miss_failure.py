#!/usr/bin/env python3
"""Two listed misses beside a passing and a failing case, for the harness's own test."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import ListedMiss, case, finish  # noqa: E402


def falls_short():
    raise ListedMiss("the figure cannot move")


def fails():
    raise AssertionError("wrong figure")


case("passing case", lambda: None)
case("first short case", falls_short)
case("failing case", fails)
case("second short case", falls_short)
finish()
