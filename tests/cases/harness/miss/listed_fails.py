#!/usr/bin/env python3
"""Fixture of tests/harness/t_listed_miss.sh: the Python tests' listed miss, failing, then passing."""
import os
import sys
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))
from testlib import Checks  # noqa: E402
c = Checks()
c.listed_miss(__file__, "planted-py-fails", 1 == 2, "one is not two")
c.ok("went on after the listed miss", True)
c.done()
