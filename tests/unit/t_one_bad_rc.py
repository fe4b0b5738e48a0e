#!/usr/bin/env python3
"""One bad bench among good ones (docs/specification.md, Checks: one bad item among good ones): the RC benches over cells and
corners, judged by sim/report_rc.py (make sim-rc's table and verdict) and by flow/figures.py's
rows over them (kind "benches": the rc-benches row over make's sample list; kind "corner":
one corner's every cell). No build: each bench's result.json and exit code are written here,
their checks made by the benches' own judges (sim/bench_core.py swing_ok and Bench.vce,
sim/run.py's verdict: every check passes) on synthetic figures, and make's lists are given.
For each item (one cell at one corner) just past the limit, each side and each term:
- the swing window (swing_ok, SWING_50_MV): one corner at 339 mVp-p (low) and another at
  461 (high) among benches at 400 fail the step and name the cell, corner and check; at 340
  and 460 they pass;
- the VCE limit (Bench.vce, <= VCE_LIMIT): one bench at 1.601 V fails, naming it; 1.600 passes;
- a bench that did not run (no folder) among the others fails the full table, naming it;
- a corner that is another's prefix (fast_vh beside fast): fast_vh failing leaves fast's row
  PASS and fast_vh's FAIL, and the figures rows read each on its own;
- figures' rc-benches (<= 0 failing): the all-good set is met (0), one failing bench makes it 1
  (not met), naming it; the corner row for the bad bench's corner is not met, naming the cell,
  and the other corners' rows are met."""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, TOP, work_dir  # noqa: E402
for d in ("sim", "flow"):
    sys.path.insert(0, os.path.join(TOP, d))
import bench_core  # noqa: E402
import figures  # noqa: E402
import levels as L  # noqa: E402
import verdict  # noqa: E402

WORK = work_dir(__file__)
check = Checks()
CELLS = ["ecl_dlatch_lo", "ecl_msdff", "ecl_div2"]
MID, LAST = CELLS[1], CELLS[2]   # the cells made bad (names only: the records are synthetic)
CORNERS = ["typ", "wcs", "fast", "slow", "fast_vh", "slow_vl"]
assert all(k in L.CORNERS for k in CORNERS)
n = [0]


def result(cell, corner, swing=400, vce=1.2):
    """A bench's result as sim/run.py writes it, its checks made by the benches' own judges."""
    b = object.__new__(bench_core.Bench)
    b.cell, b.npns, b.vce_seen, b.spec, b.out = cell, [("xdut.q1", "c", "e")], {}, None, WORK
    b.r = {"cell": cell, "corner": corner, "extraction": "rc", "checks": {}, "figures": {}, "netlist": "synthetic"}
    b.check("func_outputs_toggle", True, "2 distinct output states")
    b.vce({"time": [0.0, 1e-12], "v(c)": [0.0, vce], "v(e)": [0.0, 0.0]}, "func")
    b.r["figures"]["swing_diff_mVpp"] = swing
    b.check("swing_2x50", bench_core.swing_ok(swing), "%d mVpp (stated %d..%d)" % ((swing,) + L.SWING_50_MV))
    b.r["pass"] = all(c["ok"] for c in b.r["checks"].values())
    return b.r


def tree(bad=None, missing=None):
    """A build with build/sim-rc/<cell>_<corner>/{result.json,rc} for every pair; bad:
    {(cell, corner): dict(swing=, vce=)}; missing: a pair with no folder."""
    n[0] += 1
    build = os.path.join(WORK, "b%02d" % n[0])
    for c in CELLS:
        for k in CORNERS:
            if (c, k) == missing:
                continue
            r = result(c, k, **(bad or {}).get((c, k), {}))
            d = os.path.join(build, "sim-rc", "%s_%s" % (c, k))
            os.makedirs(d)
            verdict.write_json(os.path.join(d, "result.json"), r)
            open(os.path.join(d, "rc"), "w").write("%d\n" % (0 if r["pass"] else 1))
    for x in ("sim", "sim-pex", "rc"):
        os.makedirs(os.path.join(build, x), exist_ok=True)
    return build


def report(build):
    p = subprocess.run([sys.executable, os.path.join(TOP, "sim", "report_rc.py"), "--sch", os.path.join(build, "sim"),
                        "--pex", os.path.join(build, "sim-pex"), "--rcsim", os.path.join(build, "sim-rc"),
                        "--rc", os.path.join(build, "rc"), "--cells", " ".join(CELLS), "--corners", " ".join(CORNERS)],
                       capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def row(text, cell, corner):
    """The RC-benches-per-corner table's row of one bench (its last column: the verdict)."""
    rows = [l for l in text.split("## RC benches per corner")[-1].splitlines() if l.startswith("| %s | %s |" % (cell, corner))]
    return rows[0].rstrip(" |").rsplit("| ", 1)[-1] if len(rows) == 1 else "%d rows" % len(rows)


# make's lists, given (flow/figures.py asks make for them)
LISTS = {"list-sim-rc-sample": ["%s_%s" % (c, k) for c in CELLS for k in CORNERS], "print-RC_CELLS": CELLS}
figures.make_list = lambda target: list(LISTS[target])
rc_row = next(t for t in figures.load_targets(figures.DEFAULT_TARGETS) if t["id"] == "rc-benches")
rc_row = dict(rc_row, measure=dict(rc_row["measure"], list="list-sim-rc-sample"))


def corner_row(k):
    return {"id": "corner-%s-rc" % k, "op": "<=", "target": 0, "unit": "missing",
            "measure": {"kind": "corner", "corner": k, "extraction": "rc"}}


def figures_of(build):
    v, note = figures.measure(build, rc_row)
    corners = {k: figures.measure(build, corner_row(k)) for k in CORNERS}
    return (v, figures.judge(rc_row, v), note), {k: (figures.judge(corner_row(k), x[0]), x[1]) for k, x in corners.items()}


# --- the all-good control
b = tree()
rc, out = report(b)
check.ok("all good: report_rc passes", rc == 0, out.strip().splitlines()[-1])
(v, met, note), by_corner = figures_of(b)
check.ok("all good: figures rc-benches met (0 failing)", met and v == 0, "%s: %s" % (v, note))
check.ok("all good: every corner row met", all(m for m, _ in by_corner.values()), by_corner)

# --- one bench just past a limit, each side and each term; the limits themselves pass
CASES = [("swing low", (MID, "fast"), dict(swing=L.SWING_50_MV[0] - 1), "swing_2x50", False),
         ("swing at the floor", (MID, "fast"), dict(swing=L.SWING_50_MV[0]), "swing_2x50", True),
         ("swing high", (LAST, "slow"), dict(swing=L.SWING_50_MV[1] + 1), "swing_2x50", False),
         ("swing at the ceiling", (LAST, "slow"), dict(swing=L.SWING_50_MV[1]), "swing_2x50", True),
         ("VCE past the limit", ("ecl_dlatch_lo", "wcs"), dict(vce=round(L.VCE_LIMIT + 0.001, 3)), "vce_func", False),
         ("VCE at the limit", ("ecl_dlatch_lo", "wcs"), dict(vce=L.VCE_LIMIT), "vce_func", True),
         ("swing low at fast_vh (fast passes)", (LAST, "fast_vh"), dict(swing=L.SWING_50_MV[0] - 1), "swing_2x50",
          False)]
for what, (cell, corner), kw, chk, want in CASES:
    b = tree({(cell, corner): kw})
    rc, out = report(b)
    item = "%s %s" % (cell, corner)
    tag = "%s (%s at %s)" % (what, item, kw)
    if want:
        check.ok(tag + ": report_rc passes", rc == 0, out.strip().splitlines()[-1])
    else:
        check.ok(tag + ": report_rc fails", rc == 1, "exit %d" % rc)
        named = [l for l in out.splitlines() if l.startswith("- %s: %s:" % (item, chk))]
        check.ok(tag + ": it names %s and %s" % (item, chk), len(named) == 1, named)
        check.ok(tag + ": only the bad bench is named", len([l for l in out.splitlines() if l.startswith("- ")]) == 1,
                 [l for l in out.splitlines() if l.startswith("- ")])
    check.equal(tag + ": its row's verdict", row(out, cell, corner).split()[0], "PASS" if want else "FAIL")
    others = [(c, k) for c in CELLS for k in CORNERS if (c, k) != (cell, corner)]
    check.ok(tag + ": every other bench's row PASS", all(row(out, c, k) == "PASS" for c, k in others),
             [(c, k, row(out, c, k)) for c, k in others if row(out, c, k) != "PASS"])
    (v, met, note), by_corner = figures_of(b)
    check.ok(tag + ": figures rc-benches %s" % ("met" if want else "not met, 1 failing"),
             (met, v) == ((True, 0) if want else (False, 1)) and (want or "%s_%s" % (cell, corner) in note), note)
    m, cnote = by_corner[corner]
    check.ok(tag + ": the corner row of %s %s" % (corner, "met" if want else "not met, naming " + cell),
             m == want and (want or cell in cnote), cnote)
    check.ok(tag + ": the other corners' rows met", all(by_corner[k][0] for k in CORNERS if k != corner),
             {k: x[1] for k, x in by_corner.items() if k != corner and not x[0]})

# --- a bench that did not run among the others
b = tree(missing=(MID, "slow_vl"))
rc, out = report(b)
check.ok("one bench not run (%s slow_vl): report_rc fails naming it" % MID,
         rc == 1 and MID + " slow_vl: not run" in out, "exit %d: %s" % (rc, [l for l in out.splitlines() if "not run" in l][:2]))
(v, met, note), by_corner = figures_of(b)
check.ok("one bench not run: figures rc-benches not met, naming it", not met and v == 1 and MID + "_slow_vl" in note, note)
check.ok("one bench not run: the slow_vl corner row not met, naming " + MID,
         not by_corner["slow_vl"][0] and MID + " (not run)" in by_corner["slow_vl"][1], by_corner["slow_vl"][1])
check.done()
