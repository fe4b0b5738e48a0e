#!/usr/bin/env python3
"""One bad cell among good ones in one corner's Liberty (docs/specification.md, Checks: one bad item among good ones): flow/figures.py's
Liberty rows (the Views section: liberty-typ, -fast, -slow, -rc, -limits, -constraint-tables,
-physical-cells), each judged over every cell of every corner, on synthetic Liberty files and
characterisation records written here in build/lib (no build; make's lists are given). For one
cell in one corner (each corner in turn), the others whole:
- the cell's group missing from that corner's file: that corner's row not met, naming the cell;
  the other corners' rows met;
- one output pin of the cell without max_transition, or without max_capacitance (each term):
  liberty-limits not met, naming "cell corner" alone;
- the cell's setup constraint a scalar: liberty-constraint-tables not met, naming it alone;
- the cell's record at that corner made on the C-only netlist (.pex.spice): liberty-rc not met,
  naming it alone;
- a physical cell (in make list-cells, not timed) missing from that corner's file, or given a
  timing group there: liberty-physical-cells not met, naming it alone.
The all-good control meets every row."""
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, TOP, work_dir  # noqa: E402
for d in ("sim", "flow"):
    sys.path.insert(0, os.path.join(TOP, d))
import figures  # noqa: E402
import liberty  # noqa: E402

WORK = work_dir(__file__)
check = Checks()
CORNERS = liberty.LIB_CORNERS
STEMS = {k: liberty.lib_stem(k) for k in CORNERS}
TIMED = ["ecl_dlatch_lo", "ecl_msdff", "ecl_div2"]
PHYS = ["ecl_tap", "ecl_fill"]
LISTS = {"print-LIB_STEMS": [STEMS[k] for k in CORNERS], "print-LIB_CELLS": TIMED,
         "list-cells": TIMED + PHYS, "list-composed": []}
figures.make_list = lambda target: list(LISTS[target])
VIEWS = ["liberty-%s" % k for k in CORNERS] + ["liberty-rc", "liberty-limits", "liberty-constraint-tables",
                                               "liberty-physical-cells"]
n = [0]


def group(cell, drop=(), scalar=False, timed=False):
    out = ["  cell (%s) {" % cell, "    area : 10.0;"]
    if timed:   # a physical cell given a timing arc
        out += ["    pin (A) {", "      direction : input;", "      timing () {", '        related_pin : "B";', "      }", "    }"]
    if cell in TIMED:
        out += ["    pin (D) {", "      direction : input;", "      timing () {", '        related_pin : "CK";',
                "        timing_type : setup_rising;"]
        out += ["        rise_constraint (scalar) {", '          values ("2.15");', "        }"] if scalar else \
            ["        rise_constraint (constraint_5x5) {", '          values ("1.0, 1.0");', "        }"]
        out += ["      }", "    }"]
        for pin in ("Q", "QN"):
            out += ["    pin (%s) {" % pin, "      direction : output;"]
            out += ["      max_capacitance : 30.0;"] if (pin, "max_capacitance") not in drop else []
            out += ["      max_transition : 50.0;"] if (pin, "max_transition") not in drop else []
            out += ["    }"]
    out.append("  }")
    return out


def build(corner=None, cell=None, term=None):
    n[0] += 1
    b = os.path.join(WORK, "b%02d" % n[0])
    os.makedirs(os.path.join(b, "lib", "json"))
    for k in CORNERS:
        lines = ["library (%s) {" % STEMS[k], "  delay_model : table_lookup;"]
        for c in TIMED + PHYS:
            bad = k == corner and c == cell
            if bad and term == "missing":
                continue
            lines += group(c, drop=[("QN", term)] if bad and term in ("max_transition", "max_capacitance") else (),
                           scalar=bad and term == "scalar", timed=bad and term == "timing")
        lines.append("}")
        open(os.path.join(b, "lib", STEMS[k] + ".lib"), "w").write("\n".join(lines) + "\n")
        for c in TIMED:
            ext = "pex" if (k == corner and c == cell and term == "pex") else "rc"
            json.dump({"cell": c, "netlist": "build/%s/%s/%s.%s.spice" % (ext, c, c, ext)},
                      open(os.path.join(b, "lib", "json", "%s_%s.json" % (c, k)), "w"))
    return b


def rows(b):
    return {v: figures.VIEWS[v](b) for v in VIEWS}


r = rows(build())
check.ok("all good: every Liberty row met", all(x == (0, "") for x in r.values()), r)

CASES = [("missing", TIMED[0], None), ("max_transition", TIMED[1], "liberty-limits"),
         ("max_capacitance", TIMED[2], "liberty-limits"), ("scalar", TIMED[1], "liberty-constraint-tables"),
         ("pex", TIMED[0], "liberty-rc"), ("missing", PHYS[1], "liberty-physical-cells"),
         ("timing", PHYS[0], "liberty-physical-cells")]
for i, (term, cell, view) in enumerate(CASES):
    for corner in CORNERS:
        r = rows(build(corner, cell, term))
        tag = "%s %s at %s" % (cell, term, corner)
        if view is None:   # the corner's own row
            v = "liberty-" + corner
            check.ok(tag + ": %s not met, naming %s" % (v, cell), r[v][0] == 1 and r[v][1].endswith(": " + cell), r[v])
        else:
            v = view
            check.ok(tag + ": %s not met, naming %s %s alone" % (v, cell, corner),
                     r[v][0] == 1 and r[v][1].split(": ", 1)[-1].split(" on ")[0].split(" (with")[0] == "%s %s" % (cell, corner)
                     and (term != "timing" or "with a timing group" in r[v][1]), r[v])
        check.ok(tag + ": every other row met", all(x == (0, "") for y, x in r.items() if y != v),
                 {y: x for y, x in r.items() if y != v and x != (0, "")})
check.done()
