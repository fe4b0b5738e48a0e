#!/usr/bin/env python3
"""The readers every report takes a verdict from, fed what tests/unit/t_verdict.py does not
feed them (no build needed but the Makefile's lists): sim/verdict.py's read_bench on an
empty result.json, one with a line appended that is not JSON, one without its checks or
its verdict, a check without its ok, a result that is no object, an empty exit code and a
run that exited 0 with no result; read_drc on an empty, a garbled, and a drc.json without
by_rule or errors; read_lvs on an empty, cut-short and garbled lvs.json and one without
problems or result: each reads FAIL and says why. sim/report.py over a garbled result
exits 1 naming it FAIL. flow/figures.py's Liberty reader (the views' rows) on a build whose
Liberty is missing, empty, cut short (also just before its library's closing brace, every
cell still in it), has a cell's header garbled or a closing brace lost: the row is not met
(and on the real build it is)."""
import json
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import BUILD, Checks, TOP, work_dir  # noqa: E402
sys.path.insert(0, os.path.join(TOP, "sim"))
sys.path.insert(0, os.path.join(TOP, "flow"))
import verdict  # noqa: E402
import figures  # noqa: E402

WORK = work_dir(__file__)
check = Checks()
GOOD = {"cell": "ecl_x", "corner": "typ", "pass": True, "figures": {"i_vee_mA": 2.0},
        "checks": {"func": {"ok": True, "detail": ""}}}


def bench(name, raw, rc="0\n"):
    d = os.path.join(WORK, "bench", name)
    os.makedirs(d)
    if raw is not None:
        open(os.path.join(d, "result.json"), "w").write(raw)
    if rc is not None:
        open(os.path.join(d, "rc"), "w").write(rc)
    return verdict.read_bench(d, "ecl_x", "typ")


def without(obj, *path):
    obj = json.loads(json.dumps(obj))
    o = obj
    for k in path[:-1]:
        o = o[k]
    del o[path[-1]]
    return json.dumps(obj)


def reads_fail(what, got):
    r, why = got
    check.ok(what + " reads FAIL, saying why", r["pass"] is False and bool(why) and bool(r.get("verdict_error")), why)


# the control: the same reader passes the good record
r, why = bench("good", json.dumps(GOOD))
check.equal("a good bench result reads PASS", (r["pass"], why), (True, None))
reads_fail("an empty result.json", bench("empty", ""))
reads_fail("a result.json with a line that is not JSON", bench("garbage_line", json.dumps(GOOD, indent=1) + "\n@@ not JSON\n"))
reads_fail("a result.json without its checks", bench("no_checks", without(GOOD, "checks")))
reads_fail("a result.json without its verdict", bench("no_pass", without(GOOD, "pass")))
reads_fail("a check without its ok", bench("no_ok", without(GOOD, "checks", "func", "ok")))
reads_fail("a result.json that is no object", bench("list", json.dumps([GOOD])))
reads_fail("an empty exit code", bench("empty_rc", json.dumps(GOOD), rc=""))
reads_fail("exit 0 with no result.json", bench("no_result", None))

DRC = {"cell": "ecl_x", "errors": 0, "by_rule": {}, "deck": "full"}
LVS = {"cell": "ecl_x", "result": "PASS", "problems": []}


def tool(reader, name, raw):
    p = os.path.join(WORK, name)
    open(p, "w").write(raw)
    return reader(p, "ecl_x")


check.equal("a good drc.json reads clean", tool(verdict.read_drc, "drc_good.json", json.dumps(DRC))[0]["errors"], 0)
for name, raw in (("empty", ""), ("garbage_line", json.dumps(DRC) + "\n@@\n"), ("no_by_rule", without(DRC, "by_rule")),
                  ("no_errors", without(DRC, "errors")), ("errors_text", json.dumps(dict(DRC, errors="0")))):
    r, why = tool(verdict.read_drc, "drc_%s.json" % name, raw)
    check.ok("a drc.json %s reads as not checked, saying why" % name, r["errors"] is None and bool(why), why)
check.equal("a good lvs.json reads PASS", tool(verdict.read_lvs, "lvs_good.json", json.dumps(LVS))[0]["result"], "PASS")
for name, raw in (("empty", ""), ("cut_short", json.dumps(LVS)[:25]), ("garbage_line", json.dumps(LVS) + "\n@@\n"),
                  ("no_problems", without(LVS, "problems")), ("no_result", without(LVS, "result"))):
    r, why = tool(verdict.read_lvs, "lvs_%s.json" % name, raw)
    check.ok("an lvs.json %s reads FAIL, saying why" % name, r["result"] == "FAIL" and bool(why) and r["problems"] == [why], why)

# the bench table over a garbled result
d = os.path.join(WORK, "sim", "ecl_x_typ")
os.makedirs(d)
open(os.path.join(d, "result.json"), "w").write(json.dumps(GOOD, indent=1)[:-10])
open(os.path.join(d, "rc"), "w").write("0\n")
p = subprocess.run([sys.executable, os.path.join(TOP, "sim", "report.py"), "--dir", os.path.join(WORK, "sim"),
                    "--cells", "ecl_x", "--corners", "typ"], capture_output=True, text=True)
row = [ln for ln in p.stdout.splitlines() if ln.startswith("| ecl_x |")]
check.ok("sim/report.py over a cut-short result exits 1, its row FAIL", p.returncode == 1 and row and "FAIL" in row[0],
         "exit %d: %s" % (p.returncode, row))

# flow/figures.py's Liberty reader: the views' rows on a copy of the build's lib/
check.equal("the build's typ Liberty holds every cell it covers", figures.view_liberty(BUILD, "typ"), (0, ""))
stem = figures.lib_files(BUILD)["typ"][0]
text = open(os.path.join(BUILD, "lib", stem + ".lib")).read()
cells = figures.lib_cells(text)
check.ok("the build's typ Liberty holds cells", len(cells) > 2, len(cells))
first = sorted(cells, key=text.index)[0]
damaged = {
    "missing": None,
    "empty": "",
    "cut short": text[:len(text) // 2],
    "a cell's header garbled": text.replace("  cell (%s) {" % first, "  cell (%s {" % first, 1),
    "a closing brace lost": text.replace(cells[first], cells[first].rstrip().rstrip("}"), 1),
    "cut short before its last brace": text.rstrip().rstrip("}"),
}
for name, body in damaged.items():
    b = os.path.join(WORK, "build_" + name.replace(" ", "_").replace("'", ""))
    os.makedirs(os.path.join(b, "lib"))
    if body is not None:
        open(os.path.join(b, "lib", stem + ".lib"), "w").write(body)
    row = {"measure": {"kind": "view", "view": "liberty-typ"}, "op": "<=", "target": 0}
    v, note = figures.measure(b, row)
    check.ok("figures: a Liberty %s: the row is not met" % name, not figures.judge(row, v), "%s, %s" % (v, note))
check.done()
