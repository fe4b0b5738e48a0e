#!/usr/bin/env python3
"""The extremes the Liberty writer (sim/liberty.py) judges or writes (docs/specification.md, Checks: extremes in both
orders), taken by its own code on synthetic records and waveforms (no simulation, no build), the
extreme given first and last; then again on a copy with min and max exchanged
(tests/cases/extremes/*.patch, deliberate test bugs; tests/limits.py), where the cases must give
the wrong answer:
- library_text: the VBIAS spread over the cells (max - min <= VBIAS_TOL, else no library;
  liberty_vbias_spread.patch), and the range the header states (min..max;
  liberty_vbias_range.patch);
- library_text: default_max_transition, twice the greatest input slew of the grid
  (liberty_max_transition.patch). The grid is a Liberty index, ascending by definition, so it
  has one order: the case is run on the library's grid and on another ascending one (the
  value is the grid's, not a constant);
- transition: the 20..80 % time from the crossings of the 20 % and 80 % levels nearest the
  edge's zero crossing, with ringing (farther crossings) after the edge or before it
  (liberty_transition.patch);
- arcs_after: a delay measured from the latest input crossing before the output's, two rising
  input crossings in the window, 65 ps and 15 ps before it (the crossings come in time order,
  so the latest is always the last; liberty_arc_latest.patch);
- worst_cap: a pin's capacitance, the largest over the input states (liberty_cap_worst.patch);
- worst_constraint and the writer's constraint tables: each point the largest over the clock
  histories, for setup and for (negative) hold, either history the larger, at two points of
  one table (liberty_constraint_worst.patch);
- limit_holds: the outputs' worst transition (rise or fall) against max_transition, 0.01 ps
  past it either way (liberty_limit_transition.patch), and the swing and VCE terms at their
  limits and just past them."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import limits  # noqa: E402
from testlib import TOP  # noqa: E402

EXTREMES = os.path.join(TOP, "tests", "cases", "extremes")


def cases(tree, work):
    sys.path.insert(0, os.path.join(tree, "sim"))
    import liberty
    import levels as L
    out = []

    def case(name, got, want):
        out.append((name, True, got == want, "got %r, want %r" % (got, want)))

    corner = "fast"
    hbt, res, temp, vee, from_ref = liberty.corner_of(corner)
    if not from_ref:
        out.append(("the fast corner's VBIAS comes from the bias reference", True, False, corner))
        return out
    liberty.cell_text = lambda r, area: []      # the cells' own groups are not under test here
    liberty.lef_area = lambda lef_dir, cell: 1.0

    def lib(vbs, slews=None):
        """library_text on one record per VBIAS value; (spread judged ok, the header's range,
        the voltage_map, default_max_transition) or the exit code when it stops."""
        slews = list(slews or liberty.SLEWS_PS)
        liberty.SLEWS_PS = slews
        rs = [dict(cell="ecl_x%d" % i, netlist="build/rc/x.rc.spice", ports=["VBIAS"], vbias_V=v, vbias_from_biasref=True, slews_ps=slews,
                   loads_ff=liberty.LOADS_FF, temperature_C=temp, vee_V=vee) for i, v in enumerate(vbs)]
        err = sys.stderr
        sys.stderr = open(os.devnull, "w")
        try:
            text = liberty.library_text(corner, rs, work)
        except SystemExit as e:
            return "exit %s" % e.code
        finally:
            sys.stderr.close()
            sys.stderr = err
        import re
        rng = re.search(r"VBIAS from \S+, (\S+) V over the cells", text)
        vm = re.search(r"voltage_map \(VBIAS, (\S+)\);", text)
        mt = re.search(r"default_max_transition : (\S+);", text)
        return (rng.group(1) if rng else None, vm.group(1) if vm else None, mt.group(1) if mt else None)

    product_slews = list(liberty.SLEWS_PS)
    within = [-1.600, -1.585, -1.570, -1.580]      # spread 30 mV
    assert L.VBIAS_TOL == 0.05
    past = [-1.6201, -1.585, -1.570, -1.590]       # spread 50.1 mV
    dmt = "%.1f" % (2 * max(product_slews))
    case("VBIAS spread 30 mV, the lowest first", lib(within), ("-1.600..-1.570", "-1.58", dmt))
    case("VBIAS spread 30 mV, the lowest last", lib(within[::-1]), ("-1.600..-1.570", "-1.58", dmt))
    case("VBIAS spread 30 mV, the highest first", lib(within[2:] + within[:2]), ("-1.600..-1.570", "-1.58", dmt))
    case("VBIAS spread 50.1 mV (over %g V), the lowest first" % L.VBIAS_TOL, lib(past), "exit 2")
    case("VBIAS spread 50.1 mV (over %g V), the lowest last" % L.VBIAS_TOL, lib(past[::-1]), "exit 2")

    # default_max_transition: twice the greatest slew of the (ascending) grid
    case("the library's slew grid ascends (its greatest is its last)", product_slews, sorted(product_slews))
    case("default_max_transition on the library's grid", lib(within)[2], dmt)
    case("default_max_transition on a grid 3, 7, 12 ps", lib(within, [3.0, 7.0, 12.0])[2], "24.0")
    liberty.SLEWS_PS = product_slews

    # transition(): the 20 % and 80 % crossings nearest the edge, ringing after it or before it
    dt, ps = 0.25e-12, 1e-12
    tc = 100e-12

    def pwl(pts):
        ts = [k * dt for k in range(int(round(200e-12 / dt)) + 1)]
        ys = []
        for t in ts:
            for (t0, y0), (t1, y1) in zip(pts, pts[1:]):
                if t0 <= t <= t1:
                    ys.append(y0 + (y1 - y0) * (t - t0) / (t1 - t0) if t1 > t0 else y1)
                    break
            else:
                ys.append(pts[0][1] if t < pts[0][0] else pts[-1][1])
        return ts, ys
    edge = [(tc - 10 * ps, -0.2), (tc + 10 * ps, 0.2)]     # 20 %: tc - 6 ps, 80 %: tc + 6 ps
    ring_after = [(0.0, -0.2)] + edge + [(tc + 20 * ps, 0.2), (tc + 26 * ps, 0.05), (tc + 32 * ps, 0.2), (200e-12, 0.2)]
    ring_before = [(0.0, -0.2), (tc - 19 * ps, -0.2), (tc - 16 * ps, -0.05), (tc - 13 * ps, -0.2)] + edge + [(200e-12, 0.2)]
    for label, pts in (("ringing after the edge (farther 80 % crossings)", ring_after),
                       ("a bump before the edge (farther 20 % crossings)", ring_before)):
        t, y = pwl(pts)
        tr = liberty.transition(t, y, tc, True)
        case("transition, %s" % label, None if tr is None else round(tr / ps, 6), 12.0)

    # arcs_after(): the delay from the latest input crossing before the output's
    # the input crosses up at 20 ps and 70 ps (down at 60 ps), the output up at 85 ps
    t, y_in = pwl([(0.0, -0.2), (18 * ps, -0.2), (22 * ps, 0.2), (58 * ps, 0.2), (62 * ps, -0.2), (68 * ps, -0.2),
                   (72 * ps, 0.2), (200e-12, 0.2)])
    _, y_out = pwl([(0.0, -0.2), (80 * ps, -0.2), (90 * ps, 0.2), (200e-12, 0.2)])
    arcs = liberty.arcs_after(t, y_in, y_out, "rise", 0.0, 100e-12)
    case("arcs_after: two rising inputs in the window, the delay from the later", [round(a[0] / ps, 3) for a in arcs],
         [15.0])

    # worst_cap: a pin's capacitance, the largest over the input states
    case("pin capacitance over two states, the larger first", liberty.worst_cap({"D1CK1": 4.83, "D0CK1": 2.68}), 4.83)
    case("pin capacitance over two states, the larger last", liberty.worst_cap({"D1CK1": 2.68, "D0CK1": 4.83}), 4.83)
    # worst_constraint: a setup or hold point, the largest over the histories (None: not searched)
    case("setup over two histories, the larger first", liberty.worst_constraint([3.61, 1.56]), 3.61)
    case("setup over two histories, the larger last", liberty.worst_constraint([1.56, 3.61]), 3.61)
    case("hold over two histories, the larger (less negative) first", liberty.worst_constraint([-0.2, -2.83]), -0.2)
    case("hold over two histories, the larger (less negative) last", liberty.worst_constraint([-2.83, -0.2]), -0.2)
    case("a history not searched (None) leaves the other's", liberty.worst_constraint([None, -0.2]), -0.2)
    # the writer's tables are the worst rows of the histories it is given, in either order
    hs = liberty.HISTORIES
    lo_rows, hi_rows = [[1.0, 1.5], [2.0, 2.5]], [[3.0, 0.5], [1.0, 4.5]]
    for label, a, b in (("the first history larger at two points", hi_rows, lo_rows),
                        ("the last history larger at two points", lo_rows, hi_rows)):
        cons = {k: {e: {hs[0]: a, hs[-1]: b} for e in ("rise", "fall")} for k in ("setup", "hold")}
        text = "\n".join(liberty.constraint_group("CK", cons, "rise", False, ""))
        setup = text.split("rise_constraint")[1].split(");")[0]
        case("the setup table written, %s" % label, re.findall(r"-?\d+\.\d+", setup), ["3.00", "1.50", "2.00", "4.50"])

    # limit_holds: the outputs' worst transition against max_transition, the swing and VCE at their limits
    class Deck:
        npns = [("xdut.q1", "c", "e")]
        cell, corner = "ecl_x", "typ"
    top, lim = liberty.MAX_TRANSITION_PS, L.MIN_INTERNAL_SWING

    def holds(rise_tr, fall_tr, swing=0.8, vce=1.0):
        w = {"time": [k * 1e-12 for k in range(6)], "v(Q)": [0.0, 0.0, 0.0, swing / 2, -swing / 2, 0.0],
             "v(QN)": [0.0] * 6, "v(c)": [0.0, vce, 0.0, 0.0, 0.0, 0.0], "v(e)": [0.0] * 6}
        liberty.table_bench = lambda deck, spec, slew, load, tag, vce=False: (
            {"CK": {"rise": 5.0, "fall": 5.0, "rise_tr": rise_tr, "fall_tr": fall_tr}}, w)
        return liberty.limit_holds(Deck(), {"out": ("Q", "QN")}, 30.0, "t")[0]
    case("output limits: fall transition at max_transition, rise below", holds(10.0, top), True)
    case("output limits: rise transition at max_transition, fall below", holds(top, 10.0), True)
    case("output limits: fall transition 0.01 ps past max_transition, rise below", holds(10.0, top + 0.01), False)
    case("output limits: rise transition 0.01 ps past max_transition, fall below", holds(top + 0.01, 10.0), False)
    case("output limits: swing at its least", holds(10.0, 10.0, swing=lim), True)
    case("output limits: swing 1 mV under its least", holds(10.0, 10.0, swing=lim - 0.001), False)
    case("output limits: VCE at its limit", holds(10.0, 10.0, vce=L.VCE_LIMIT), True)
    case("output limits: VCE 1 mV over its limit", holds(10.0, 10.0, vce=L.VCE_LIMIT + 0.001), False)
    return out


PLANTED = [
    ("liberty_vbias_spread.patch", ["VBIAS spread 50.1 mV (over 0.05 V), the lowest first",
                                    "VBIAS spread 50.1 mV (over 0.05 V), the lowest last"]),
    ("liberty_vbias_range.patch", ["VBIAS spread 30 mV, the lowest first", "VBIAS spread 30 mV, the lowest last",
                                   "VBIAS spread 30 mV, the highest first"]),
    ("liberty_max_transition.patch", ["default_max_transition on the library's grid",
                                      "default_max_transition on a grid 3, 7, 12 ps"]),
    ("liberty_transition.patch", ["transition, ringing after the edge (farther 80 % crossings)",
                                  "transition, a bump before the edge (farther 20 % crossings)"]),
    ("liberty_arc_latest.patch", ["arcs_after: two rising inputs in the window, the delay from the later"]),
    ("liberty_cap_worst.patch", ["pin capacitance over two states, the larger first",
                                 "pin capacitance over two states, the larger last"]),
    ("liberty_constraint_worst.patch", ["setup over two histories, the larger first",
                                        "setup over two histories, the larger last",
                                        "hold over two histories, the larger (less negative) first",
                                        "hold over two histories, the larger (less negative) last",
                                        "the setup table written, the first history larger at two points",
                                        "the setup table written, the last history larger at two points"]),
    ("liberty_limit_transition.patch", ["output limits: fall transition 0.01 ps past max_transition, rise below",
                                        "output limits: rise transition 0.01 ps past max_transition, fall below"]),
]

if __name__ == "__main__":
    limits.run(__file__, cases, PLANTED, EXTREMES)
