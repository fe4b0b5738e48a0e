#!/usr/bin/env python3
"""The bench tables read a bench's verdict as its own run's (sim/verdict.py) (no build
needed): in a made-up run tree, a C-only bench that crashed (exit 137) beside an earlier PASS
result fails sim/report_pex.py, naming the exit; the RC table with --table-only (as make
rc-table runs it) passes over a bench whose check failed (a figure not met, exit 1 with its
result) but fails over one that crashed or never ran though the sample names it, just past
the line between a missed figure and a missing verdict."""
import json
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, TOP, work_dir  # noqa: E402

WORK = work_dir(__file__)
check = Checks()
CELL = "ecl_x"


def run_dir(tree, folder, corner, ok, rc):
    d = os.path.join(WORK, tree, folder, "%s_%s" % (CELL, corner))
    os.makedirs(d)
    if ok is not None:
        json.dump({"cell": CELL, "corner": corner, "pass": ok, "figures": {"i_vee_mA": 2.0},
                   "checks": {"func": {"ok": ok, "detail": "" if ok else "wrong bits"}}},
                  open(os.path.join(d, "result.json"), "w"))
    if rc is not None:
        open(os.path.join(d, "rc"), "w").write("%d\n" % rc)


def report(script, *args):
    p = subprocess.run([sys.executable, os.path.join(TOP, "sim", script)] + list(args), capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


# the C-only table: a crash beside an earlier PASS
run_dir("pex", "sim", "typ", True, 0)
run_dir("pex", "sim-pex", "typ", True, 137)
rc, out = report("report_pex.py", "--sch", os.path.join(WORK, "pex", "sim"), "--pex", os.path.join(WORK, "pex", "sim-pex"),
                 "--cells", CELL, "--corners", "typ")
check.ok("report_pex: a crash beside an earlier PASS fails, naming the exit", rc == 1 and "exited 137" in out, "exit %d" % rc)


def rc_table(tree, expect_runs):
    t = os.path.join(WORK, tree)
    return report("report_rc.py", "--sch", os.path.join(t, "sim"), "--pex", os.path.join(t, "sim-pex"), "--rcsim",
                  os.path.join(t, "sim-rc"), "--rc", os.path.join(t, "rc"), "--cells", CELL, "--corners", "typ slow",
                  "--partial", "--expect", expect_runs, "--table-only")


run_dir("missed", "sim-rc", "typ", True, 0)
run_dir("missed", "sim-rc", "slow", False, 1)
rc, out = rc_table("missed", "%s_typ %s_slow" % (CELL, CELL))
check.ok("rc-table: a check that failed is a figure not met, not a stop", rc == 0 and "FAIL func" in out, "exit %d" % rc)
run_dir("crashed", "sim-rc", "typ", True, 0)
run_dir("crashed", "sim-rc", "slow", True, 137)
rc, out = rc_table("crashed", "%s_typ %s_slow" % (CELL, CELL))
check.ok("rc-table: a crashed bench fails the step", rc == 1 and "exited 137" in out, "exit %d" % rc)
run_dir("unrun", "sim-rc", "typ", True, 0)
rc, out = rc_table("unrun", "%s_typ %s_slow" % (CELL, CELL))
check.ok("rc-table: a bench the sample names that never ran fails the step", rc == 1 and "not run" in out, "exit %d" % rc)
rc, out = rc_table("unrun", "%s_typ" % CELL)
check.ok("rc-table: a bench outside the sample is listed as not run, not failed", rc == 0 and "not run in this build" in out,
       "exit %d" % rc)
check.done()
