#!/usr/bin/env python3
"""Fixture of tests/harness/t_listed_miss.sh: a listed Python case that passes fails the test."""
import os
import sys
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))
from testlib import Checks  # noqa: E402
c = Checks()
c.listed_miss(__file__, "planted-py-passes", 1 == 1)
c.done()
