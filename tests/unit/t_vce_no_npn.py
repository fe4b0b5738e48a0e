#!/usr/bin/env python3
"""The VCE monitor (sim/bench_core.py Bench.vce) on a netlist in which it reads no npn fails,
naming the cell and the netlist, instead of passing having checked nothing; on a netlist
whose npns it reads it judges the worst VCE against the limit on either side of it."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, TOP  # noqa: E402
sys.path.insert(0, os.path.join(TOP, "sim"))
import bench_core  # noqa: E402
import levels as L  # noqa: E402

check = Checks()


def bench(npns):
    """A Bench as the runner makes one, with only what the monitor reads."""
    b = object.__new__(bench_core.Bench)
    b.cell, b.npns, b.vce_seen = "ecl_x", npns, {}
    b.r = {"checks": {}, "figures": {}, "netlist": "build/pex/ecl_x/ecl_x.pex.spice"}
    return b


w = {"time": [0.0, 1e-12], "v(c)": [0.0, 0.0], "v(e)": [-L.VCE_LIMIT + 0.01, -L.VCE_LIMIT - 0.01]}
b = bench([])
b.vce(w, "func")
c = b.r["checks"].get("vce_func")
check.ok("no npn read: the check fails (%s)" % (c or {}).get("detail"), c is not None and not c["ok"])
check.ok("no npn read: the detail names the cell and the netlist",
       c is not None and "ecl_x" in c["detail"] and "ecl_x.pex.spice" in c["detail"])
b = bench([("xdut.q1", "c", "e")])
b.vce({"time": w["time"], "v(c)": w["v(c)"], "v(e)": [-L.VCE_LIMIT + 0.01] * 2}, "func")
check.ok("VCE 10 mV under the limit passes", b.r["checks"]["vce_func"]["ok"])
b = bench([("xdut.q1", "c", "e")])
b.vce(w, "func")
check.ok("VCE 10 mV over the limit, at one instant, fails naming the device",
       not b.r["checks"]["vce_func"]["ok"] and "xdut.q1" in b.r["checks"]["vce_func"]["detail"])
check.done()
