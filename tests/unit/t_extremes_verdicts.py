#!/usr/bin/env python3
"""The least values the checks of docs/signoff.md judge, on unequal inputs in both orders, and their
limits just past on each side (no build needed):
- flow/rc_straps.py ratio_min: the straps figure is the smaller of the GND and VEE ratios,
  whichever rail has it; the list judges 3.99x not met and 4.00x met against the floor of
  the 1:4 divider's own targets (docs/specification.md, Power straps), and a straps.json that is
  missing, garbled or another cell's is not measured;
- flow/openroad/block_status.py pin_access: the fewest access points is the least pin's,
  first or last in the report; one pin at 1 is below 2, at 2 it is not; a report whose last
  line does not count its rows is refused."""
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, TOP, work_dir  # noqa: E402
for d in ("flow", "flow/openroad", "sim"):
    sys.path.insert(0, os.path.join(TOP, d))
import block_status  # noqa: E402
import figures  # noqa: E402
import rc_straps  # noqa: E402

WORK = work_dir(__file__)
check = Checks()


# the straps figure: the least ratio, in both orders
low_gnd = {"GND": {"ratio": 3.2}, "VEE": {"ratio": 5.1}}
low_vee = {"GND": {"ratio": 5.1}, "VEE": {"ratio": 3.2}}
check.equal("ratio_min, GND the lower", rc_straps.ratio_min(low_gnd), 3.2)
check.equal("ratio_min, VEE the lower", rc_straps.ratio_min(low_vee), 3.2)
check.equal("ratio_min, the nets given the other way round", rc_straps.ratio_min(dict(reversed(list(low_vee.items())))), 3.2)
check.equal("ratio_min with a net without a ratio", rc_straps.ratio_min({"GND": {"ratio": 5.0}, "VEE": {"ratio": None}}), None)

CELL, OTHER = "ecl_div4", "ecl_demux12"
row = json.load(open(os.path.join(TOP, "cells", CELL, "targets.json")))["targets"][0]
row["measure"]["cell"] = CELL


def straps_met(ratio, cell=CELL, raw=None):
    build = os.path.join(WORK, "build_%s_%s" % (ratio, cell))
    path = os.path.join(build, "rc", CELL, "straps.json")
    os.makedirs(os.path.dirname(path))
    if raw is not None:
        open(path, "w").write(raw)
    elif ratio is not None:
        nets = {"GND": {"with_straps_ohm": 2.0, "without_straps_ohm": 2.0 * ratio, "ratio": ratio},
                "VEE": {"with_straps_ohm": 2.0, "without_straps_ohm": 9.0, "ratio": 4.5}}
        json.dump({"cell": cell, "nets": nets, "ratio_min": rc_straps.ratio_min(nets)}, open(path, "w"))
    value, note = figures.measure(build, row)
    return value, figures.judge(row, value)


check.equal("straps 3.99x (just under the floor of %s) is not met" % row["target"], straps_met(3.99), (3.99, False))
check.equal("straps 4.00x (at the floor) is met", straps_met(4.0), (4.0, True))
check.equal("no straps.json is not measured", straps_met(None)[1], False)
check.equal("a cut-short straps.json is not measured", straps_met("x", raw='{"cell": "%s", "ratio' % CELL)[1], False)
check.equal("another cell's straps.json is not measured", straps_met(5.0, cell=OTHER)[1], False)


# the router's access points: the fewest, in both orders
def report(counts, trailer=True):
    path = os.path.join(WORK, "pa_%s_%s.rpt" % ("_".join(map(str, counts)), trailer))
    lines = ["# instance/pin master orientation access_points (from the router's pin_access)"]
    lines += ["x%d/D ecl_x R0 %d" % (i, n) for i, n in enumerate(counts)]
    if trailer:
        lines.append("# %d connected signal pins, fewest access points %s, %d below 2"
                     % (len(counts), min(counts), sum(1 for n in counts if n < 2)))
    open(path, "w").write("\n".join(lines) + "\n")
    return block_status.pin_access(path)


check.equal("fewest access points, the least pin first", report([1, 4, 3])[:3], (3, 1.0, 1))
check.equal("fewest access points, the least pin last", report([4, 3, 1])[:3], (3, 1.0, 1))
check.equal("every pin at 2 (the floor): none below", report([2, 3, 2])[:3], (3, 2.0, 0))
check.equal("a report cut short before its count is refused", report([4, 3], trailer=False)[3] is not None, True)
check.done()
