#!/usr/bin/env python3
"""The flow's limits (docs/specification.md, Checks: a case just past each limit), each judged by the gate's own code on synthetic records (no
tool runs but make's cell lists, no build needed), just inside and just past the limit on each side, with the limit
itself on the side the code puts it; then again with the gate's comparison reversed in a copy
(tests/cases/limits/*.patch, deliberate test bugs), where the just-past cases must give the
wrong verdict (tests/limits.py):
- pin access (flow/openroad/block_status.py, a block clean only with no pin below 2 access
  points per pin-access index, and at least one pin): pins at 2 pass, one at 1 among pins at 2
  fails; 4 points over 2 indexes (x2) pass, 3 fail; a report with no pin fails; and
  tests/block/t_block_flow.sh's own reading of the block's results (run as it is written there)
  gives each the same verdict, and on its own fails a block.json whose fewest pin has 1 point
  though it counts none below 2;
- OpenSTA against ngspice (the comparison tests/views/t_sta.sh makes, |sta - ngspice| <= 10 % of
  ngspice, read from that file and run as it is written): +10.0 % and -10.0 % pass, +10.1 % and
  -10.1 % fail;
- the list of figures (flow/figures.py measure and judge) on its own rows: `>=` (the 1:2
  DEMUX's rate, 10 Gb/s; ecl_div2's, DIV_MIN_GHZ.typ) 0.01 under fails, at the target passes;
  `within` (the 1:2 DEMUX's swing, SWING_50_MV) 1 mV outside either bound fails, each bound
  passes; `<=` the area (the latch's 500 um2, the divider's 1000 um2) 0.1 um2 over fails, at the
  target passes; the solve time (10 s, the slowest slice) 10.01 s on one slice among slices
  at 1 s fails, 10.00 s passes; the CI time (3600 s on 2 cores) 3601 s fails, 3600 s passes,
  and a run on 3 cores is not measured while one on 1 core is."""
import io
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import limits  # noqa: E402
from synthetic import inline_script  # noqa: E402


def script(code, args):
    return inline_script(code, args, '<inline>')


def cases(tree, work):
    sys.path.insert(0, os.path.join(tree, "sim"))
    sys.path.insert(0, os.path.join(tree, "flow"))
    sys.path.insert(0, os.path.join(tree, "flow", "openroad"))
    import block_status
    import figures
    import verdict
    out = []
    n = [0]
    # make's lists are asked once each (the list's own make_list, its answers kept)
    lists, make_list = {}, figures.make_list

    def once(target):
        if target not in lists:
            lists[target] = make_list(target)
        return lists[target]
    figures.make_list = once

    def fresh(what):
        n[0] += 1
        d = os.path.join(work, "%02d_%s" % (n[0], re.sub(r"\W+", "_", what)[:40]))
        os.makedirs(d)
        return d

    # --- pin access: block_status.py main() on a block whose every other result is clean
    def block(what, pins, fewest=None):
        d = fresh(what)
        top = "ecl_block"
        os.makedirs(os.path.join(d, "route"))
        open(os.path.join(d, "route", "summary.txt"), "w").write(
            "rows = 4\ncore_sites = 100\ncell_sites = 80\ndrt_violations = 0\npg_failures_total = 0\n"
            + "".join("pg_%s = OK\npg_%s_routed = OK\n" % (x, x) for x in ("GND", "VEE", "VBIAS")))
        verdict.write_json(os.path.join(d, "drc.json"), {"cell": top, "errors": 0, "by_rule": {}})
        verdict.write_json(os.path.join(d, "lvs.json"), {"cell": top, "result": "PASS", "problems": []})
        verdict.write_json(os.path.join(d, "lef_check.json"), {"ecl_x": {"problems": []}})
        rows = ["x%d/D ecl_x R0 %s" % (i, p) for i, p in enumerate(pins)]
        per = [int(p.split()[0]) / (int(p.split()[1][1:]) if " " in p else 1) for p in pins]
        lines = ["# instance/pin master orientation access_points (from the router's pin_access)"] + rows
        lines.append("# %d connected signal pins, fewest access points %s, %d below 2"
                     % (len(pins), min(per) if per else None, sum(1 for c in per if c < 2)))
        open(os.path.join(d, "route", "pin_access.rpt"), "w").write("\n".join(lines) + "\n")
        argv = sys.argv
        sys.argv = ["block_status.py", d, top]
        try:
            block_status.main()
            code = 0
        except SystemExit as e:
            code = e.code
        finally:
            sys.argv = argv
        s = json.load(open(os.path.join(d, "block.json")))
        if fewest is not None:
            s["pin_access"]["fewest"] = fewest
            json.dump(s, open(os.path.join(d, "block.json"), "w"))
        # and tests/block/t_block_flow.sh's own reading of the same results, as it is written there
        rc, said = script(flow_check, [d])
        return (code == 0 and s["clean"], "exit %s, %s" % (code, s["pin_access"])), \
            (rc == 0, "exit %s: %s" % (rc, said.strip().splitlines()[-1:]))
    flow_sh = os.path.join(tree, "tests", "block", "t_block_flow.sh")
    found = re.findall(r"""^python3 - "\$B" <<'PY' \|\| die "block results not clean"\n(.*?)^PY$""", open(flow_sh).read(),
                       re.M | re.S)
    if len(found) != 1:
        raise SystemExit("%s: %d readings of block.json found, want 1" % (flow_sh, len(found)))
    flow_check = found[0]
    for what, pins, want in (("pin access: every pin at 2 (the floor)", ["2", "2", "2"], True),
                             ("pin access: one pin at 1 among pins at 2", ["2", "1", "2"], False),
                             ("pin access: 4 points over 2 indexes (2 each) among pins at 2", ["2", "4 x2", "2"], True),
                             ("pin access: 3 points over 2 indexes among pins at 2", ["2", "3 x2", "2"], False),
                             ("pin access: no connected pin", [], False)):
        status, test = block(what, pins)
        out.append((what, want) + status)
        out.append(("t_block_flow.sh's check, " + what, want) + test)
    # its own floor on the fewest access points, on a block.json that counts no pin below 2
    # though its fewest pin has 1 (block_status.py never writes one: the floor is read twice)
    for fewest, want in ((2.0, True), (1.0, False)):
        status, test = block("pin access: fewest %g" % fewest, ["2", "2"], fewest=fewest)
        out.append(("t_block_flow.sh's check: a block.json with none below 2 and the fewest at %g" % fewest, want) + test)

    # --- OpenSTA against ngspice: the comparison tests/views/t_sta.sh makes, as it is written there
    sta_sh = os.path.join(tree, "tests", "views", "t_sta.sh")
    found = re.findall(r'^python3 -c "(import sys; s, n = \$sta_ps, \$spice_ps; [^"]*)"', open(sta_sh).read(), re.M)
    if len(found) != 1:
        raise SystemExit("%s: %d OpenSTA-versus-ngspice comparisons found, want 1" % (sta_sh, len(found)))

    def sta(sta_ps, spice_ps):
        rc, said = script(found[0].replace("$sta_ps", sta_ps).replace("$spice_ps", spice_ps), [])
        return rc == 0, "exit %s %s" % (rc, said.strip()[-200:])
    for s, want in (("8.99", False), ("9.00", True), ("11.00", True), ("11.01", False)):
        out.append(("OpenSTA CK->Q %s ps against ngspice 10.00 ps" % s, want) + sta(s, "10.00"))

    # --- the list of figures: measure and judge on the rows the library states
    rows = {r["id"]: r for r in figures.load_targets(figures.DEFAULT_TARGETS)}

    def met(rid, build):
        v, note = figures.measure(build, rows[rid])
        return figures.judge(rows[rid], v), "%s (%s)" % (v, note)

    def bench_row(rid, value):
        m = rows[rid]["measure"]
        b = fresh(rid)
        d = os.path.join(b, m["dir"], "%s_%s" % (m["cell"], m["corner"]))
        os.makedirs(d)
        verdict.write_json(os.path.join(d, "result.json"), {
            "cell": m["cell"], "corner": m["corner"], "pass": True, "figures": {m["key"]: value},
            "checks": {"func": {"ok": True, "detail": ""}}})
        open(os.path.join(d, "rc"), "w").write("0\n")
        return met(rid, b)
    assert rows["demux12-10g-typ"]["op"] == ">=" and rows["demux12-10g-typ"]["target"] == 10
    for v, want in ((9.99, False), (10.0, True), (10.01, True)):
        out.append(("figures >=: demux12-10g-typ at %g Gb/s" % v, want) + bench_row("demux12-10g-typ", v))
    lim = figures.limit_of(rows["div2-c-typ"])
    for v, want in ((lim - 0.01, False), (lim, True)):
        out.append(("figures >=: div2-c-typ at %g GHz (DIV_MIN_GHZ.typ %g)" % (v, lim), want) + bench_row("div2-c-typ", v))
    lo, hi = figures.limit_of(rows["swing-demux12-typ"])
    assert rows["swing-demux12-typ"]["op"] == "within"
    for v, want in ((lo - 1, False), (lo, True), (hi, True), (hi + 1, False)):
        out.append(("figures within: swing-demux12-typ at %d mVpp" % v, want) + bench_row("swing-demux12-typ", v))

    # area and solve time: the generator's line (build/cells/<cell>/gen.txt)
    def gen_txt(b, cell, w_um, h_um, secs):
        os.makedirs(os.path.join(b, "cells", cell), exist_ok=True)
        open(os.path.join(b, "cells", cell, "gen.txt"), "w").write(
            "%s: 54 sites x 44 tracks (%s x %s um), 11 devices, solved in %s s CPU\n" % (cell, w_um, h_um, secs))

    def area(rid, cell, w_um, h_um):
        b = fresh(rid)
        gen_txt(b, cell, w_um, h_um, "1.00")
        return met(rid, b)
    # each area row's cell, from its own targets (cells/<cell>/targets.json)
    cell_of = {t["id"]: t["measure"]["cell"] for t in figures.load_targets(figures.DEFAULT_TARGETS)
               if t["measure"]["kind"] == "area"}
    for rid, w_um, h_um, want in (("area-latch", "24.99", "20.00", True), ("area-latch", "25.00", "20.00", True),
                                  ("area-latch", "50.01", "10.00", False), ("area-div2", "50.00", "20.00", True),
                                  ("area-div2", "100.01", "10.00", False)):
        cell = cell_of[rid]
        out.append(("figures <=: %s at %s x %s um" % (rid, w_um, h_um), want) + area(rid, cell, w_um, h_um))
    composed = set(figures.make_list("list-composed"))
    slices = [c for c in figures.make_list("list-cells") if c not in composed]
    if len(slices) < 2:
        raise SystemExit("make list-cells names %d slices: a case with one slow slice among others needs two" % len(slices))

    def solve(slow):
        b = fresh("solve_" + slow)
        for i, c in enumerate(slices):
            gen_txt(b, c, "10.00", "10.00", slow if i == len(slices) // 2 else "1.00")
        return met("solve-time", b)
    for s, want in (("9.99", True), ("10.00", True), ("10.01", False)):
        out.append(("figures <=: solve-time, one slice at %s s, the others at 1 s" % s, want) + solve(s))

    # the CI time: reports/ci_time.json under the folder the list reads it from
    ci_top = figures.TOP

    def ci(secs, cores):
        figures.TOP = fresh("ci_%s_%s" % (secs, cores))
        os.makedirs(os.path.join(figures.TOP, "reports"))
        json.dump({"seconds": secs, "cores": cores, "exit": 0, "stages": {}},
                  open(os.path.join(figures.TOP, "reports", "ci_time.json"), "w"))
        try:
            return met("ci-time", os.path.join(work, "no_build"))
        finally:
            figures.TOP = ci_top
    for secs, cores, want in ((3599, 2, True), (3600, 2, True), (3601, 2, False), (3000, 1, True), (3000, 3, False)):
        out.append(("figures <=: ci-time %d s on %d cores" % (secs, cores), want) + ci(secs, cores))
    return out


LE = ["figures <=: area-latch at 24.99 x 20.00 um", "figures <=: area-latch at 50.01 x 10.00 um",
      "figures <=: area-div2 at 100.01 x 10.00 um", "figures <=: ci-time 3599 s on 2 cores",
      "figures <=: ci-time 3601 s on 2 cores"]
PLANTED = [
    ("pin_access.patch", ["pin access: one pin at 1 among pins at 2", "pin access: 3 points over 2 indexes among pins at 2"]),
    ("block_flow_pin.patch", ["t_block_flow.sh's check: a block.json with none below 2 and the fewest at 1"]),
    ("sta_tol.patch", ["OpenSTA CK->Q 8.99 ps against ngspice 10.00 ps", "OpenSTA CK->Q 11.01 ps against ngspice 10.00 ps"]),
    ("figures_ge.patch", ["figures >=: demux12-10g-typ at 9.99 Gb/s", "figures >=: demux12-10g-typ at 10.01 Gb/s",
                          "figures >=: div2-c-typ at 79.99 GHz (DIV_MIN_GHZ.typ 80)"]),
    ("figures_within_low.patch", ["figures within: swing-demux12-typ at 339 mVpp"]),
    ("figures_within_high.patch", ["figures within: swing-demux12-typ at 461 mVpp"]),
    ("figures_le.patch", LE + ["figures <=: solve-time, one slice at 9.99 s, the others at 1 s",
                               "figures <=: solve-time, one slice at 10.01 s, the others at 1 s"]),
    ("ci_cores.patch", ["figures <=: ci-time 3000 s on 1 cores", "figures <=: ci-time 3000 s on 3 cores"]),
]

if __name__ == "__main__":
    limits.run(__file__, cases, PLANTED)
