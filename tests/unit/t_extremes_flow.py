#!/usr/bin/env python3
"""The extremes the flow's reports, datasheets, figures and views take (docs/specification.md, Checks: extremes in
both orders), each by its own code on synthetic files or records (no build, no make, no
KLayout, no matplotlib: the plots module is imported over a stand-in for matplotlib, and no
figure is drawn), the extreme given first and last, with the item that holds it where the
report names one; then again on a copy with min and max exchanged
(tests/cases/extremes/*.patch, deliberate test bugs; tests/limits.py), where the cases must
give the wrong answer:
- flow/figures.py measure, kind "solve": the slowest generator solve over the slices, and the
  slice (figures_slowest.patch);
- sim/report_rc.py resist: the worst net resistance and its net (report_rc_worst.patch), the
  worst of each group of nets, tail emitters, tail collectors, other emitters
  (report_rc_group.patch), a rail's farthest terminal from its feed (report_rc_rail.patch);
- flow/rc_netlist.py: the worst resistance between two ports of a net and the pair holding it.
  The statement sits in main() between a KLayout extraction and the rc.json it writes, so it is
  read out of the file (the assignment to `worst` in main) and run on synthetic resistances
  (rc_netlist_worst.patch);
- flow/plots.py sweep_points: the least eye height over the channels at each rate, and the
  highest passing rate (plots_least_eye.patch, plots_top_rate.patch);
- flow/datasheet.py plot_pngs: the channel with the lowest eye at the top rate, named in the
  datasheet (datasheet_lowest_eye.patch);
- flow/report_demux.py edge_times: the 20..80 % rise and fall times from the nearest crossings
  of the other level, with farther ones (ringing) beside them (report_demux_rise.patch,
  report_demux_fall.patch); main: the DEMUX with the most channels that the report sets beside
  the reference's 1:4 ("10Gbps Demultiplexer using SiGe HBT"), read out of main() as rc_netlist's (report_demux_big.patch);
- flow/doc_figures.py most: the largest of several figures (doc_figures_most.patch)."""
import ast
import json
import os
import sys
import types

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import limits  # noqa: E402
from testlib import TOP  # noqa: E402

EXTREMES = os.path.join(TOP, "tests", "cases", "extremes")


def statement(path, func, target):
    """The code of the one assignment to `target` directly in function `func` of the file at
    path (compiled, to run on the names it reads)."""
    tree = ast.parse(open(path).read(), path)
    fs = [n for n in ast.walk(tree) if isinstance(n, ast.FunctionDef) and n.name == func]
    hits = [s for f in fs for s in ast.walk(f) if isinstance(s, ast.Assign)
            and any(isinstance(t, ast.Name) and t.id == target for t in s.targets)]
    if len(hits) != 1:
        raise SystemExit("%s: %d assignments to %s in %s(), want 1" % (path, len(hits), target, func))
    return compile(ast.Module(body=hits, type_ignores=[]), path, "exec")


def fake_matplotlib():
    """A stand-in for matplotlib: flow/plots.py imports it at the top; no case draws a figure."""
    m = types.ModuleType("matplotlib")
    m.use = lambda *a, **k: None
    fig = types.ModuleType("matplotlib.figure")

    class Figure:
        def __init__(self, *a, **k):
            raise RuntimeError("no figure is drawn in this test")
    fig.Figure = Figure
    m.figure = fig
    sys.modules["matplotlib"], sys.modules["matplotlib.figure"] = m, fig


def cases(tree, work):
    fake_matplotlib()
    for d in ("sim", "flow"):
        sys.path.insert(0, os.path.join(tree, d))
    import figures
    import report_rc
    import plots
    import datasheet
    import report_demux
    import doc_figures
    import levels as L
    out = []

    def case(name, got, want):
        out.append((name, True, got == want, "got %r, want %r" % (got, want)))

    # --- figures: the slowest solve over the slices (the composed cells not counted)
    def solve(times, composed=("ecl_big",)):
        cells_ = [c for c, _ in times] + list(composed)
        lines = {c: "3 sites x 9 tracks (1.2 x 3.4 um), 12 devices, solved in %.1f s" % s for c, s in times}
        lines.update({c: "9 sites x 9 tracks (1.2 x 3.4 um), 99 devices, solved in 99.0 s" for c in composed})
        figures.make_list = lambda target: {"list-cells": cells_, "list-composed": list(composed)}[target]
        figures.gen_line = lambda build, c: figures.GEN.search(lines[c])
        return figures.measure(work, {"measure": {"kind": "solve"}})
    t3 = [("ecl_a", 4.5), ("ecl_b", 1.2), ("ecl_c", 2.0)]
    case("slowest solve, the slowest slice first", solve(t3), (4.5, "ecl_a"))
    case("slowest solve, the slowest slice last", solve(t3[::-1]), (4.5, "ecl_a"))

    # --- report_rc.resist: the worst net, each group's worst, each rail's farthest terminal
    nets_seen = []
    def resist(nets, tails, emitters):
        d = os.path.join(work, "rc_%d" % len(nets_seen))
        nets_seen.append(d)
        os.makedirs(os.path.join(d, "ecl_x"))
        json.dump({"nets": {n: dict(worst_ohm=w, pin_ohm=p) for n, w, p in nets}, "resistors": 7,
                   "tails": [dict(emitter_net=e, collector_net=c) for e, c in tails], "emitter_nets": emitters},
                  open(os.path.join(d, "ecl_x", "rc.json"), "w"))
        return report_rc.resist(d, "ecl_x")
    # each group's worst (the worst net, the tails' emitters and collectors, the other emitter
    # nets, each rail's terminals) comes first in one order and last in the other
    nets = [("GND", 9.5, {"x2.e": 0.9, "x1.e": 0.2, "x3.e": 0.4}), ("te1", 3.0, {}), ("te2", 1.0, {}),
            ("tc1", 2.0, {}), ("tc2", 5.0, {}), ("o1", 0.5, {}), ("o2", 1.5, {}),
            ("VEE", 0.8, {"x3.v": 0.7, "x1.v": 0.3, "x2.v": 0.1})]
    want = ("3.0", "5.0", "1.5", "9.5", "GND", 7, "0.9 / 0.7")
    rev = [(n, w, dict(reversed(list(p.items())))) for n, w, p in nets[::-1]]
    case("report_rc: the nets and terminals in one order",
         resist(nets, [("te1", "tc1"), ("te2", "tc2")], ["te1", "te2", "o1", "o2"]), want)
    case("report_rc: the nets and terminals in the reverse order",
         resist(rev, [("te2", "tc2"), ("te1", "tc1")], ["o2", "o1", "te2", "te1"]), want)

    # --- rc_netlist: the worst resistance between two ports of a net, and the pair
    code = statement(os.path.join(tree, "flow", "rc_netlist.py"), "main", "worst")
    er = {("a", "b"): 1.5, ("a", "c"): 7.25, ("b", "c"): 3.0}
    for label, e in (("the worst pair first", dict(sorted(er.items(), key=lambda kv: -kv[1]))),
                     ("the worst pair last", dict(sorted(er.items(), key=lambda kv: kv[1])))):
        ns = {"er": e}
        exec(code, ns)
        case("rc_netlist: the worst port pair, %s" % label, ns["worst"], (("a", "c"), 7.25))

    # --- plots.sweep_points: the least eye height at each rate, the highest passing rate
    def sweep(chans_at, said):
        sw = {}
        for g, hs in chans_at:
            sw["%g" % g] = dict(lock="locked, synthetic", why=None, channels={
                q: dict(eye_height_mV=h, decoded=True, bits=L.EYE_BITS) for q, h in hs})
        r = dict(cell="ecl_x", corner="typ", eye_sweep=sw, figures=dict(rate_max_eye_Gbps=said))
        try:
            return plots.sweep_points(r)
        except plots.PlotError as e:
            return "PlotError: %s" % e
    at = [(10, [("Q1", 62.0), ("Q2", 90.0)]), (20, [("Q1", 80.0), ("Q2", 41.0)]), (30, [("Q1", 35.0), ("Q2", 70.0)])]
    want = ([(10.0, 62.0, True), (20.0, 41.0, True), (30.0, 35.0, False)], 20.0)
    case("sweep_points: the least channel first at 10 and 30 Gb/s, last at 20", sweep(at, 20.0), want)
    swapped = [(g, hs[::-1]) for g, hs in at]
    case("sweep_points: the least channel last at 10 and 30 Gb/s, first at 20", sweep(swapped, 20.0), want)
    case("sweep_points: every rate passes", sweep(at[:2], 20.0), ([(10.0, 62.0, True), (20.0, 41.0, True)], 20.0))

    # --- datasheet: the channel with the lowest eye at the top rate
    D14 = "ecl_demux14"   # a DEMUX of four channels (a name only: the records are synthetic)

    def datasheet_eye(chans):
        typ = dict(cell=D14, corner="typ", extraction="pex",
                   figures=dict(rate_max_eye_Gbps=40.0),
                   eye_sweep={"40": dict(channels={q: dict(eye_height_mV=h) for q, h in chans})})
        datasheet.verdict.read_bench = lambda run_dir, cell=None, corner=None, need_rc=True: (typ, None)
        datasheet.plots.demux_eye = lambda run_dir, rate, q, r=None, w=None: ("figure", q)
        datasheet.plots.sweep = lambda cell, results: ("figure", "sweep")
        datasheet.plots.png_bytes = lambda fig, meta: meta
        datasheet.plots.extraction_label = lambda code: "extracted"
        figs = datasheet.plot_pngs(work, D14)
        eye = [(cap.split(" (")[0], data) for cap, name, data in figs if name == D14 + "_eye.png"]
        return eye
    # the datasheet goes through the channels by name: the lowest is Q1 (first) or Q4 (last)
    for label, c, q in (("the lowest first (Q1)", [("Q1", 45.5), ("Q2", 60.0), ("Q3", 70.0), ("Q4", 52.0)], "Q1"),
                        ("the lowest last (Q4)", [("Q1", 52.0), ("Q2", 70.0), ("Q3", 60.0), ("Q4", 45.5)], "Q4")):
        case("datasheet: the eye shown is the lowest channel's, %s" % label, datasheet_eye(c), [("Eye of " + q, q)])

    # --- report_demux.edge_times: the nearest crossings of the other level
    ps, dt = 1e-12, 0.25e-12

    from synthetic import pwl

    def wave(pts, tstop):
        ts = [k * dt for k in range(int(round(tstop / dt)) + 1)]
        return ts, pwl(pts, ts)
    pts = [(0.0, -0.2)]
    for k in range(3):
        p = 400 * ps * k
        pts += [(p + 100 * ps, -0.2), (p + 110 * ps, 0.2),                                  # rise: 20 % at 102, 80 % at 108
                (p + 130 * ps, 0.2), (p + 136 * ps, 0.05), (p + 142 * ps, 0.2),             # ringing: 80 % again near 140
                (p + 270 * ps, 0.2), (p + 276 * ps, 0.05), (p + 282 * ps, 0.2),             # a dip: 80 % down near 272
                (p + 300 * ps, 0.2), (p + 310 * ps, -0.2)]                                  # fall: 80 % at 302, 20 % at 308
    pts.append((1200 * ps, -0.2))
    t, d = wave(pts, 1200 * ps)
    case("report_demux edge_times: rise and fall beside ringing after the rise and a dip before the fall",
         report_demux.edge_times(t, d, 50 * ps), (6.0, 6.0))

    # --- report_demux main: the DEMUX with the most channels
    code = statement(os.path.join(tree, "flow", "report_demux.py"), "main", "big")
    rec = lambda name, n: types.SimpleNamespace(name=name, BENCH=dict(order={"Q%d" % i: i for i in range(n)}))
    ds = [rec(D14, 4), rec("ecl_demux12", 2), rec("ecl_demux13", 3)]
    for label, demux in (("the largest first", ds), ("the largest last", ds[::-1])):
        ns = {"demux": demux}
        exec(code, ns)
        case("report_demux: the DEMUX set beside the 1:4 DEMUX of the reference, %s" % label, ns["big"], D14)

    # --- doc_figures.most: the largest of several figures
    class reader:
        def __init__(self, v):
            self.v = v

        def value(self, build):
            return "%g" % self.v

        def where(self):
            return "r"
    vs = [7.5, 2.0, 4.25]
    case("doc_figures most, the largest first", doc_figures.most("%.2f", *map(reader, vs)).value(work), "7.50")
    case("doc_figures most, the largest last", doc_figures.most("%.2f", *map(reader, vs[::-1])).value(work), "7.50")
    return out


PLANTED = [
    ("figures_slowest.patch", ["slowest solve, the slowest slice first", "slowest solve, the slowest slice last"]),
    ("report_rc_worst.patch", ["report_rc: the nets and terminals in one order",
                                "report_rc: the nets and terminals in the reverse order"]),
    ("report_rc_group.patch", ["report_rc: the nets and terminals in one order",
                                "report_rc: the nets and terminals in the reverse order"]),
    ("report_rc_rail.patch", ["report_rc: the nets and terminals in one order",
                                "report_rc: the nets and terminals in the reverse order"]),
    ("rc_netlist_worst.patch", ["rc_netlist: the worst port pair, the worst pair first",
                                "rc_netlist: the worst port pair, the worst pair last"]),
    ("plots_least_eye.patch", ["sweep_points: the least channel first at 10 and 30 Gb/s, last at 20",
                               "sweep_points: the least channel last at 10 and 30 Gb/s, first at 20",
                               "sweep_points: every rate passes"]),
    ("plots_top_rate.patch", ["sweep_points: the least channel first at 10 and 30 Gb/s, last at 20",
                              "sweep_points: every rate passes"]),
    ("datasheet_lowest_eye.patch", ["datasheet: the eye shown is the lowest channel's, the lowest first (Q1)",
                                    "datasheet: the eye shown is the lowest channel's, the lowest last (Q4)"]),
    ("report_demux_rise.patch", ["report_demux edge_times: rise and fall beside ringing after the rise and a dip before the fall"]),
    ("report_demux_fall.patch", ["report_demux edge_times: rise and fall beside ringing after the rise and a dip before the fall"]),
    ("report_demux_big.patch", ["report_demux: the DEMUX set beside the 1:4 DEMUX of the reference, the largest first",
                                "report_demux: the DEMUX set beside the 1:4 DEMUX of the reference, the largest last"]),
    ("doc_figures_most.patch", ["doc_figures most, the largest first", "doc_figures most, the largest last"]),
]

if __name__ == "__main__":
    limits.run(__file__, cases, PLANTED, EXTREMES)
