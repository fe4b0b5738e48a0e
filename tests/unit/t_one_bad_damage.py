#!/usr/bin/env python3
"""One bad result among good ones (docs/specification.md, Checks: one bad item among good ones): the damage table, judged by
flow/damage_suite.py write_table (make damage: exit 1 when any damage is not caught, any
original is not clean or any result is missing) and by flow/figures.py's damage rows (kind
"damage", one class over every laid-out cell, make's list given here). No build, no DRC or
LVS: each (cell, class) result is written here as `damage_suite.py one` writes it. For one
(cell, class) among results that are all caught (each cell first, middle or last, each class):
NOT CAUGHT, ERROR, its result missing, garbled (cut short; an object without its status), and
for the originals one problem on one cell: the table fails, prints a line naming that cell and
class, and its damage.md row for that cell shows the status while every other row shows
only what caught it. The figures row of that class is not met, naming the cell, and the other
classes' rows are met. An n/a with a reason is good for both; an n/a without one is not met in
the figures (the table does not judge it: written down, not changed here). The all-caught
control passes both."""
import io
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, TOP, work_dir  # noqa: E402
for d in ("sim", "flow"):
    sys.path.insert(0, os.path.join(TOP, d))
import damage_suite  # noqa: E402
import figures  # noqa: E402
import verdict  # noqa: E402

WORK = work_dir(__file__)
check = Checks()
CELLS = ["ecl_dlatch_lo", "ecl_msdff", "ecl_div2", "ecl_fill"]
CLASSES = [k for k, _ in damage_suite.CLASSES]
figures.make_list = lambda target: {"list-cells": list(CELLS)}[target]
n = [0]


def results(bad=None, status=None):
    """build/damage/<cell>/<cls>.json for every cell and class (and orig), all caught and clean
    but bad = (cell, cls) with status: a damage_suite result dict, None (missing) or a string
    (the file's raw text)."""
    n[0] += 1
    b = os.path.join(WORK, "b%02d" % n[0])
    out = os.path.join(b, "damage")
    for c in CELLS:
        os.makedirs(os.path.join(out, c))
        for k in ["orig"] + CLASSES:
            r = [] if k == "orig" else dict(damage_suite.caught("LVS", "net X"), seconds=1.0)
            if (c, k) == bad:
                if status is None:
                    continue
                if isinstance(status, str):
                    open(os.path.join(out, c, k + ".json"), "w").write(status)
                    continue
                r = status
            verdict.write_json(os.path.join(out, c, k + ".json"), r)
    return b, out


def table(out):
    stdout = sys.stdout
    sys.stdout = io.StringIO()
    try:
        code = damage_suite.write_table(CELLS, out)
    finally:
        said, sys.stdout = sys.stdout.getvalue(), stdout
    md = {}
    for line in open(os.path.join(out, "damage.md")).read().splitlines()[2:]:
        x = [f.strip() for f in line.strip("|").split("|")]
        md[x[0]] = dict(zip(CLASSES, x[1:]))
    return code, said, md


def rows(b):
    return {k: figures.measure(b, {"measure": {"kind": "damage", "cls": k}}) for k in CLASSES}


b, out = results()
code, said, md = table(out)
check.ok("all caught: the table passes, every cell's row caught by LVS",
         code == 0 and all(md[c][k] == "LVS" for c in CELLS for k in CLASSES), said.strip().splitlines()[-1])
r = rows(b)
check.ok("all caught: every class's figures row met (0 not caught)", all(v == (0, "") for v in r.values()), r)

BAD = {"NOT CAUGHT": damage_suite.missed("LVS PASS on the damaged copy"),
       "ERROR": damage_suite.error("could not make the damage: no shape"),
       "missing": None,
       "cut short": '{"status": "caught", "by": "LV',
       "without its status": '{"by": "LVS", "what": "net X"}'}
for i, k in enumerate(CLASSES):
    for term, st in BAD.items():
        c = CELLS[i % len(CELLS)]   # each cell in its turn: first, middle, last
        b, out = results((c, k), st)
        code, said, md = table(out)
        tag = "%s %s %s among caught results" % (c, k, term)
        named = [l for l in said.splitlines() if l.startswith("damage_suite: %s %s: " % (c, k))]
        check.ok(tag + ": the table fails (exit 1), naming it alone",
                 code == 1 and len(named) == 1 and len([l for l in said.splitlines()
                                                        if l.startswith("damage_suite: ecl_")]) == 1,
                 "exit %d: %s" % (code, named))
        check.ok(tag + ": its damage.md cell shows the status", md[c][k].startswith("NOT CAUGHT" if term == "NOT CAUGHT" else "ERROR"),
                 md[c][k])
        check.ok(tag + ": every other entry of damage.md caught", all(md[x][y] == "LVS" for x in CELLS for y in CLASSES
                                                                    if (x, y) != (c, k)), md)
        r = rows(b)
        check.ok(tag + ": figures row damage-%s not met, naming %s" % (k, c),
                 r[k][0] == 1 and r[k][1].startswith("not caught: %s " % c), r[k])
        check.ok(tag + ": the other classes' rows met", all(r[y] == (0, "") for y in CLASSES if y != k),
                 {y: v for y, v in r.items() if y != k and v != (0, "")})

# the originals: one problem on one cell
c = CELLS[1]
b, out = results((c, "orig"), ["LVS of the undamaged views: FAIL"])
code, said, md = table(out)
named = [l for l in said.splitlines() if l.startswith("damage_suite: %s original: " % c)]
check.ok("%s's original with one problem among clean ones: the table fails naming it" % c, code == 1 and len(named) == 1,
         "exit %d: %s" % (code, named))
b, out = results((c, "orig"), None)
code, said, md = table(out)
check.ok("%s's original result missing: the table fails naming it" % c,
         code == 1 and any(l.startswith("damage_suite: %s original: no result" % c) for l in said.splitlines()),
         [l for l in said.splitlines() if " original: " in l])

# n/a: with a reason it is good, without one the figures row is not met
k = CLASSES[0]
b, out = results((CELLS[-1], k), damage_suite.na("a filler has no inputs"))
code, said, md = table(out)
r = rows(b)
check.ok("n/a with a reason on %s %s: the table passes, the row met" % (CELLS[-1], k),
         code == 0 and r[k] == (0, "") and md[CELLS[-1]][k] == "n/a: a filler has no inputs", "exit %d %s" % (code, r[k]))
b, out = results((CELLS[-1], k), damage_suite.na(""))
r = rows(b)
check.ok("n/a without a reason on %s %s: the figures row not met, naming it" % (CELLS[-1], k),
         r[k][0] == 1 and "%s n/a without a reason" % CELLS[-1] in r[k][1], r[k])
check.done()
