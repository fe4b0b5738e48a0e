#!/usr/bin/env python3
"""One bad cell among clean ones (docs/specification.md, Checks: one bad item among good ones): the status table over cells
(flow/status.py, make status; exit 1 when a cell is missing a result or is not clean). No
build: each cell's gen.txt, drc.json and lvs.json are written here. For each term of a cell's
verdict, one cell just past it among clean cells, once first, once in the middle and once
last in the list: DRC 1 error (0 passes); LVS FAIL, and LVS PASS with one problem listed; no
gen.txt (not laid out); drc.json and lvs.json missing, cut short, or another cell's. Each
fails the table (exit 1) and names the bad cell (its row, and for an unreadable result a
line on stderr), every other cell's row clean; the all-clean control passes, and its
markdown holds every cell once."""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, TOP, work_dir  # noqa: E402
sys.path.insert(0, os.path.join(TOP, "sim"))
import verdict  # noqa: E402

WORK = work_dir(__file__)
check = Checks()
CELLS = ["ecl_dlatch_lo", "ecl_msdff", "ecl_div2", "ecl_outbuf"]
n = [0]


def build(bad_cell=None, term=None):
    n[0] += 1
    b = os.path.join(WORK, "b%02d" % n[0])
    for c in CELLS:
        d = os.path.join(b, "cells", c)
        os.makedirs(d)
        t = term if c == bad_cell else None
        if t != "no gen.txt":
            open(os.path.join(d, "gen.txt"), "w").write(
                "%s: 54 sites x 44 tracks (24.84 x 16.72 um), 11 devices, solved in 1.20 s CPU\n" % c)
        drc = {"cell": c, "errors": 0, "by_rule": {}}
        lvs = {"cell": c, "result": "PASS", "problems": []}
        if t == "DRC 1 error":
            drc = {"cell": c, "errors": 1, "by_rule": {"M1.b": 1}}
        if t == "LVS FAIL":
            lvs = {"cell": c, "result": "FAIL", "problems": ["net D: 2 pins in the layout, 1 in the schematic"]}
        if t == "LVS PASS with a problem":
            lvs = {"cell": c, "result": "PASS", "problems": ["net D: 2 pins in the layout, 1 in the schematic"]}
        if t == "drc.json another cell's":
            drc["cell"] = "ecl_other"
        if t == "lvs.json another cell's":
            lvs["cell"] = "ecl_other"
        if t != "drc.json missing":
            verdict.write_json(os.path.join(d, "drc.json"), drc)
        if t != "lvs.json missing":
            verdict.write_json(os.path.join(d, "lvs.json"), lvs)
        if t == "drc.json cut short":
            open(os.path.join(d, "drc.json"), "w").write('{"cell": "%s", "errors": 0, "by_' % c)
        if t == "lvs.json cut short":
            open(os.path.join(d, "lvs.json"), "w").write('{"cell": "%s", "result": "PA' % c)
    return b


def status(b):
    md = os.path.join(b, "status.md")
    p = subprocess.run([sys.executable, os.path.join(TOP, "flow", "status.py"), "--md", md, b] + CELLS,
                       capture_output=True, text=True, env=dict(os.environ, PDK_ROOT=os.path.join(WORK, "no_kit")))
    rows = {}
    for line in (open(md).read().splitlines() if os.path.exists(md) else []):
        x = [f.strip() for f in line.strip("|").split("|")]
        if x and x[0] in CELLS:
            rows.setdefault(x[0], []).append(x)
    return p.returncode, rows, p.stderr


def clean(row):
    return row[1] == "54 x 44" and row[4] == "0" and row[5] == "PASS"


rc, rows, err = status(build())
check.ok("all clean: status passes, every cell's row once and clean",
         rc == 0 and all(len(rows.get(c, [])) == 1 and clean(rows[c][0]) for c in CELLS), "exit %d %s %s" % (rc, rows, err))

# term: (the bad cell's row as it must read [sites, DRC, LVS], whether stderr names the cell)
TERMS = {"DRC 1 error": (("54 x 44", "1", "PASS"), False),
         "LVS FAIL": (("54 x 44", "0", "FAIL"), False),
         "LVS PASS with a problem": (("54 x 44", "0", "-"), True),
         "no gen.txt": (("-", "0", "PASS"), False),
         "drc.json missing": (("54 x 44", "-", "PASS"), True),
         "drc.json cut short": (("54 x 44", "-", "PASS"), True),
         "drc.json another cell's": (("54 x 44", "-", "PASS"), True),
         "lvs.json missing": (("54 x 44", "0", "-"), True),
         "lvs.json cut short": (("54 x 44", "0", "-"), True),
         "lvs.json another cell's": (("54 x 44", "0", "-"), True)}
for term, (want_row, on_stderr) in TERMS.items():
    for bad in (CELLS[0], CELLS[2], CELLS[-1]):
        rc, rows, err = status(build(bad, term))
        tag = "%s on %s among clean cells" % (term, bad)
        check.ok(tag + ": status fails (exit 1)", rc == 1, "exit %d" % rc)
        got = rows.get(bad, [[None] * 7])[0]
        check.equal(tag + ": its row reads sites, DRC, LVS", (got[1], got[4], got[5]), want_row)
        check.ok(tag + ": every other cell's row clean", all(len(rows.get(c, [])) == 1 and clean(rows[c][0])
                                                          for c in CELLS if c != bad), rows)
        if on_stderr:
            named = [l for l in err.splitlines() if l.startswith("status: %s: " % bad)]
            check.ok(tag + ": stderr names it alone", len(named) == 1 and len(err.strip().splitlines()) == 1, err.strip())
check.done()
