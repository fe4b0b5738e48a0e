#!/usr/bin/env python3
"""One bad power net among good ones (docs/specification.md, Checks: one bad item among good ones): the block's power grid, judged
by flow/openroad/block_status.py (block.json's clean, the step's exit) and by
tests/block/t_block_flow.sh's own reading of the block's results (read from that file and run
as it is written there, as tests/unit/t_limits_flow.py does). No build, no router: the
router's summary (route/summary.txt, the lines flow/openroad/block.tcl notes) and the other
results are written here, every other result clean. For each of GND, VEE and VBIAS, and each
term of the check (the pre-route check_power_grid pg_<net>, the routed pg_<net>_routed, the
count pg_failures_total):
- the net's routed check FAIL (count 1) among nets OK: not clean, block.json's power_grid
  names that net FAIL and the others OK; the test's reading fails naming pg_<net>_routed;
- its routed line missing: not clean, the net read None; the test's reading names it;
- its pre-route check FAIL (count 1): not clean by the count; the test's reading names
  pg_<net>;
- the count at 1 with every net OK (a failure the router counted but did not name): not clean;
- and the LEF check over the block's cells: one cell with a problem among cells without is not
  clean, block.json naming that cell.
The all-good control (every net OK, count 0) is clean for both."""
import io
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, TOP, work_dir  # noqa: E402
from synthetic import inline_script  # noqa: E402


def script(code, args):
    return inline_script(code, args, '<t_block_flow.sh>')
for d in ("sim", "flow/openroad"):
    sys.path.insert(0, os.path.join(TOP, d))
import block_status  # noqa: E402
import verdict  # noqa: E402

WORK = work_dir(__file__)
check = Checks()
NETS = ("GND", "VEE", "VBIAS")
TOPCELL = "ecl_block"
# the block's cells in these synthetic records (names only), and the one made bad
BLOCK_CELLS = ("ecl_dlatch_lo", "ecl_msdff", "ecl_div2")
BAD = BLOCK_CELLS[1]
n = [0]

flow_sh = os.path.join(TOP, "tests", "block", "t_block_flow.sh")
found = re.findall(r"""^python3 - "\$B" <<'PY' \|\| die "block results not clean"\n(.*?)^PY$""", open(flow_sh).read(),
                   re.M | re.S)
if len(found) != 1:
    raise SystemExit("FAIL: %s: %d readings of block.json found, want 1" % (flow_sh, len(found)))
FLOW_CHECK = found[0]


def block(pg=None, total=None, drop=(), lef=None):
    """A block folder whose results are clean but for: pg {key: value} over the summary's
    pg_<net> / pg_<net>_routed lines (all OK otherwise), total (pg_failures_total, counted from
    the FAILs unless given), drop (lines left out), lef ({cell: problems})."""
    n[0] += 1
    d = os.path.join(WORK, "b%02d" % n[0])
    os.makedirs(os.path.join(d, "route"))
    kv = {}
    for x in NETS:
        kv["pg_%s" % x] = "OK"
    for x in NETS:
        kv["pg_%s_routed" % x] = "OK"
    kv.update(pg or {})
    kv["pg_failures_total"] = str(total if total is not None else sum(1 for v in kv.values() if v == "FAIL"))
    lines = ["rows = 4", "core_sites = 100", "cell_sites = 80", "drt_violations = 0"]
    lines += ["%s = %s" % (k, v) for k, v in kv.items() if k not in drop]
    open(os.path.join(d, "route", "summary.txt"), "w").write("\n".join(lines) + "\n")
    verdict.write_json(os.path.join(d, "drc.json"), {"cell": TOPCELL, "errors": 0, "by_rule": {}})
    verdict.write_json(os.path.join(d, "lvs.json"), {"cell": TOPCELL, "result": "PASS", "problems": []})
    verdict.write_json(os.path.join(d, "lef_check.json"),
                       lef or {c: {"problems": []} for c in BLOCK_CELLS})
    pins = ["x%d/D %s R0 %d" % (i, BAD, p) for i, p in enumerate((2, 3, 4))]
    open(os.path.join(d, "route", "pin_access.rpt"), "w").write(
        "\n".join(["# instance/pin master orientation access_points (from the router's pin_access)"] + pins +
                  ["# 3 connected signal pins, fewest access points 2, 0 below 2"]) + "\n")
    argv, stdout = sys.argv, sys.stdout
    sys.argv, sys.stdout = ["block_status.py", d, TOPCELL], io.StringIO()
    try:
        block_status.main()
        code = 0
    except SystemExit as e:
        code = e.code
    finally:
        said = sys.stdout.getvalue()
        sys.argv, sys.stdout = argv, stdout
    s = json.load(open(os.path.join(d, "block.json")))
    rc, test_said = script(FLOW_CHECK, [d])
    return code, s, said, rc, test_said


def bad_lines(said):
    return [l for l in said.splitlines() if l.startswith("pg_") or l.startswith("LEF") or l == "clean"]


code, s, said, rc, tsaid = block()
check.ok("all good: block_status clean (exit 0)", code == 0 and s["clean"], "exit %s, %s" % (code, s["power_grid"]))
check.ok("all good: t_block_flow.sh's reading clean", rc == 0 and "clean" in tsaid.splitlines(), tsaid.strip()[-200:])

for net in NETS:
    others = [x for x in NETS if x != net]
    # the routed check of one net FAIL
    code, s, said, rc, tsaid = block({"pg_%s_routed" % net: "FAIL"})
    check.ok("%s routed FAIL among nets OK: block_status not clean" % net, code == 1 and not s["clean"], "exit %s" % code)
    check.ok("%s routed FAIL: block.json names %s FAIL, the others OK" % (net, net),
             s["power_grid"] == dict({x: "OK" for x in others}, **{net: "FAIL"}), s["power_grid"])
    check.ok("%s routed FAIL: block_status's line names it" % net, "'%s': 'FAIL'" % net in said, said.splitlines()[:1])
    check.ok("%s routed FAIL: t_block_flow.sh's reading fails naming pg_%s_routed alone" % (net, net),
             rc == 1 and bad_lines(tsaid) == ["pg_%s_routed FAIL" % net], bad_lines(tsaid))
    # its routed line missing (the router stopped before noting it)
    code, s, said, rc, tsaid = block(drop=("pg_%s_routed" % net,))
    check.ok("%s routed line missing: block_status not clean, the net read None" % net,
             code == 1 and not s["clean"] and s["power_grid"][net] is None
             and all(s["power_grid"][x] == "OK" for x in others), s["power_grid"])
    check.ok("%s routed line missing: t_block_flow.sh's reading names pg_%s_routed None" % (net, net),
             rc == 1 and bad_lines(tsaid) == ["pg_%s_routed None" % net], bad_lines(tsaid))
    # the pre-route check of one net FAIL (counted in pg_failures_total)
    code, s, said, rc, tsaid = block({"pg_%s" % net: "FAIL"})
    check.ok("%s pre-route FAIL (count 1): block_status not clean" % net, code == 1 and not s["clean"]
             and s["power_grid_failures"] == 1, "exit %s, failures %s" % (code, s["power_grid_failures"]))
    check.ok("%s pre-route FAIL: t_block_flow.sh's reading names pg_%s alone" % (net, net),
             rc == 1 and bad_lines(tsaid) == ["pg_%s FAIL" % net], bad_lines(tsaid))

# the count just past 0 with every net OK
code, s, said, rc, tsaid = block(total=1)
check.ok("pg_failures_total 1 with every net OK: block_status not clean", code == 1 and not s["clean"],
         "exit %s, %s" % (code, s["power_grid_failures"]))
code, s, said, rc, tsaid = block(drop=("pg_failures_total",))
check.ok("pg_failures_total missing: block_status not clean", code == 1 and not s["clean"], "exit %s" % code)

# the LEF check over the block's cells: one cell with a problem among cells without
lef = {c: {"problems": ["pin D: no shape on Metal2"] if c == BAD else []} for c in BLOCK_CELLS}
code, s, said, rc, tsaid = block(lef=lef)
check.ok("LEF check: one cell with a problem among clean ones: block_status not clean, naming it alone",
         code == 1 and not s["clean"] and s["lef_check"] == {BAD: ["pin D: no shape on Metal2"]}, s["lef_check"])
check.ok("LEF check: t_block_flow.sh's reading fails naming %s" % BAD,
         rc == 1 and len(bad_lines(tsaid)) == 1 and BAD in bad_lines(tsaid)[0], bad_lines(tsaid))
check.done()
