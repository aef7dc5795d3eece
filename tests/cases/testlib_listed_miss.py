#!/usr/bin/env python3
"""A passing case and a listed miss, for the harness's own test."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import ListedMiss, case, finish  # noqa: E402


def falls_short():
    raise ListedMiss("the figure cannot move")


case("passing case", lambda: None)
case("short case", falls_short)
finish()
