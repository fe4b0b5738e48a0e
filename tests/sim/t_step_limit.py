#!/usr/bin/env python3
"""Every ngspice transient is bounded by a count of time points, never by seconds
(sim/bench_core.py step_limit, levels.SPICE_POINTS_PER_TSTEP and SPICE_POINTS_FLOOR), and
reaching it is a FAIL with the reason: a small RC deck stopped at 50 points reports it and
runs to its end without the limit; a limit one point above the points the deck takes lets it
end, one of exactly those points fails it; the latch's bench with its limit lowered to 200 points
fails its simulation check with that reason, and its deck carries ngspice's 'stop after'
at the stated count."""
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, BUILD, TOP, work_dir  # noqa: E402
sys.path.insert(0, os.path.join(TOP, "sim"))
import bench_core  # noqa: E402
import levels as L  # noqa: E402

WORK = work_dir(__file__)
check = Checks()
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


deck = "\n".join(["* RC", "V1 a 0 PULSE(0 1 0 10p 10p 100p 200p)", "R1 a b 1k", "C1 b 0 100f", ".tran 1p 2n",
                  ".control", "run", "wrdata w.txt v(b)", ".endc", ".end", ""])
want = 2000 * L.SPICE_POINTS_PER_TSTEP + L.SPICE_POINTS_FLOOR
check.ok("the limit of '.tran 1p 2n' is %d points" % want, bench_core.step_limit(deck) == want)
check.ok("a deck without a transient has no point limit", bench_core.step_limit(deck.replace(".tran 1p 2n", "")) is None)
ok, log, err = bench_core.run_ngspice(deck, os.path.join(WORK, "rc_limited"), KIT, limit=50)
check.ok("stopped at 50 points: a failure that says so", ok is None and "step limit of 50" in (err or ""), err or "")
ok, log, err = bench_core.run_ngspice(deck, os.path.join(WORK, "rc_free"), KIT)
n = sum(1 for _ in open(os.path.join(WORK, "rc_free", "w.txt")))   # its time points (no header line)
check.ok("under its stated limit it runs to the end", err is None and n > 50, "%d points, %s" % (n, err))
# just past the limit on each side: a limit of n + 1 lets its n points run, a limit of n stops
# it at its last point
ok, log, err = bench_core.run_ngspice(deck, os.path.join(WORK, "rc_n1"), KIT, limit=n + 1)
check.ok("a limit one point above the run's %d points passes" % n, err is None, err or "")
ok, log, err = bench_core.run_ngspice(deck, os.path.join(WORK, "rc_n"), KIT, limit=n)
check.ok("a limit of exactly the run's %d points fails" % n, ok is None and "step limit of %d" % n in (err or ""), err or "")

# the latch's bench with its limit lowered: the bench fails, saying why
L.SPICE_POINTS_PER_TSTEP, L.SPICE_POINTS_FLOOR = 0, 200
import run  # noqa: E402
cell = "ecl_dlatch_lo"
out = os.path.join(WORK, "latch")
try:
    run.main(["--cell", cell, "--netlist", os.path.join(BUILD, "netlist", cell + ".spice"), "--corner", "typ",
              "--out", out])
    code = 0
except SystemExit as e:
    code = e.code
r = json.load(open(os.path.join(out, "result.json")))
why = [c["detail"] for c in r["checks"].values() if not c["ok"]]
check.ok("the latch's bench at 200 points fails (exit %s)" % code,
       code == 1 and not r["pass"] and any("step limit of 200" in w for w in why), "; ".join(why)[:160])
check.ok("its deck carries 'stop after 200'", "stop after 200\nrun" in open(os.path.join(out, "func", "deck.sp")).read())
check.done()
