#!/usr/bin/env python3
"""flow/rc_reduce.py (quick-node elimination) keeps what a bench sees: on a wire network of
the kind the RC extraction writes (a rail-like ladder with taps, a mesh, coupling to a
second net), the reduced network has the same resistance between every pair of kept nodes
(exact) and the same admittance matrix at 100 GHz within 1 %; device terminals and pins are
never removed, a slow node is kept, and the result does not depend on the input order.
The same comparison fails on a reduction with one resistor changed (the check can fail).
Grounding the couplings below a threshold keeps each node's total capacitance, grounds only
couplings below it, and a grounding that drops them instead is caught."""
import os, random, sys
import numpy as np

TOP = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(TOP, "flow"))
from rc_reduce import ground_small_couplings, reduce_rc  # noqa: E402


def network():
    """Net A: a ladder of 40 wire nodes (0.03..9 ohm, vias and wire) with three device taps
    and a pin; net B beside it, coupled node to node; one slow node (a large capacitance)."""
    rng = random.Random(7)
    R, C, fixed = [], {}, {"A_pin", "A_d1", "A_d2", "A_d3", "B_pin", "B_d1", "0"}
    a = ["A_pin"] + ["A_r%d" % i for i in range(1, 41)]
    for x, y in zip(a, a[1:]):
        R.append((x, y, rng.choice([0.03, 0.06, 0.2, 9.0])))
    for d, at in (("A_d1", 10), ("A_d2", 25), ("A_d3", 40)):
        R.append((a[at], d, 9.0))
    R.append((a[5], a[15], 1.5))          # a mesh: a second path
    b = ["B_pin"] + ["B_r%d" % i for i in range(1, 21)] + ["B_d1"]
    for x, y in zip(b, b[1:]):
        R.append((x, y, 0.5))
    for i, x in enumerate(a):
        C[(x, "0")] = rng.uniform(1e-19, 5e-18)
        if i < len(b):
            C[tuple(sorted((x, b[i])))] = rng.uniform(1e-20, 1e-18)
    C[("A_r20", "0")] = 5e-12            # slow: 5 pF on at most 66 S: tau >= 75 fs
    return R, C, fixed


def y_matrix(R, C, keep, f):
    """Admittance matrix seen at the kept nodes (others eliminated exactly), at frequency f
    (f = 0: conductance only; node 0 is the reference)."""
    nodes = sorted({x for a, b, _ in R for x in (a, b)} | {x for k in C for x in k} - {"0"})
    ix = {n: i for i, n in enumerate(nodes)}
    Y = np.zeros((len(nodes), len(nodes)), dtype=complex)

    def stamp(a, b, y):
        for p, q, s in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p != "0" and q != "0":
                Y[ix[p], ix[q]] += s * y
    for a, b, r in R:
        stamp(a, b, 1.0 / r)
    for (a, b), c in C.items():
        stamp(a, b, 2j * np.pi * f * c)
    if f == 0:
        Y += np.eye(len(nodes)) * 1e-15   # a floating node: a tiny shunt keeps the Schur step defined
    k = [ix[n] for n in keep if n in ix]
    e = [i for i in range(len(nodes)) if i not in k]
    Ykk, Yke, Yek, Yee = Y[np.ix_(k, k)], Y[np.ix_(k, e)], Y[np.ix_(e, k)], Y[np.ix_(e, e)]
    return Ykk - Yke @ np.linalg.solve(Yee, Yek) if e else Ykk


def rel_err(Y0, Y1):
    """Largest relative change of an entry (entries below 1e-9 of the largest are not judged)."""
    big = np.abs(Y0) > 1e-9 * np.abs(Y0).max()
    return float((np.abs(Y1 - Y0)[big] / np.abs(Y0)[big]).max())


def main():
    R, C, fixed = network()
    red_R, red_C, gone = reduce_rc(R, C, fixed, tau_max=1e-14)
    kept = sorted({x for a, b, _ in red_R for x in (a, b)} | {x for k in red_C for x in k})
    fails = []
    if gone < 40:
        fails.append("only %d of 60 wire nodes removed" % gone)
    if not fixed - {"0"} <= set(kept):
        fails.append("a fixed node was removed: %s" % sorted(fixed - set(kept)))
    if "A_r20" not in kept:
        fails.append("the slow node A_r20 was removed")
    keep = [n for n in kept if n != "0"]
    dc = rel_err(y_matrix(R, C, keep, 0).real, y_matrix(red_R, red_C, keep, 0).real)
    ac = rel_err(y_matrix(R, C, keep, 100e9), y_matrix(red_R, red_C, keep, 100e9))
    print("removed %d nodes; %d -> %d resistors, %d -> %d capacitors; DC error %.2e, 100 GHz error %.2e"
          % (gone, len(R), len(red_R), len(C), len(red_C), dc, ac))
    if dc > 1e-9:
        fails.append("DC resistances changed (relative error %.2e)" % dc)
    if ac > 0.01:
        fails.append("100 GHz admittance changed by %.2e" % ac)
    shuffled = list(R)
    random.Random(3).shuffle(shuffled)
    if reduce_rc(shuffled, dict(reversed(list(C.items()))), fixed, tau_max=1e-14) != (red_R, red_C, gone):
        fails.append("the result depends on the input order")
    # the comparison can fail: the same reduction with one resistor doubled is caught
    bad_R = [(a, b, r * (2 if i == 0 else 1)) for i, (a, b, r) in enumerate(red_R)]
    bad = rel_err(y_matrix(R, C, keep, 0).real, y_matrix(bad_R, red_C, keep, 0).real)
    if bad <= 1e-9:
        fails.append("a damaged reduction (one resistor doubled) passes the DC comparison")
    fails += grounding_fails(red_C)
    for f in fails:
        print("FAIL " + f)
    if not fails:
        print("ok   reduction exact at DC, within 1 %% at 100 GHz; damaged copy caught (DC error %.2e)" % bad)
    sys.exit(1 if fails else 0)


def totals(caps):
    t = {}
    for (a, b), c in caps.items():
        for n in (a, b):
            t[n] = t.get(n, 0.0) + c
    return t


def grounding_fails(caps, c_min=5e-19):
    """ground_small_couplings on the reduced network: node totals kept, small couplings gone."""
    fails = []
    small = [k for k, c in caps.items() if "0" not in k and c < c_min]
    out, n = ground_small_couplings(caps, "0", c_min)
    if not small or n != len(small):
        fails.append("grounding: %d couplings below %g F, %d grounded" % (len(small), c_min, n))
    if any("0" not in k and c < c_min for k, c in out.items()):
        fails.append("grounding: a coupling below the threshold is left")
    if any(k not in out for k, c in caps.items() if "0" not in k and c >= c_min):
        fails.append("grounding: a coupling above the threshold was grounded")

    def kept(o):
        t0, t1 = totals(caps), totals(o)
        return all(abs(t1.get(x, 0.0) - v) <= 1e-9 * v for x, v in t0.items() if x != "0")
    if not kept(out):
        fails.append("grounding changed a node's total capacitance")
    # the check can fail: couplings dropped instead of grounded change the totals
    dropped = {k: c for k, c in caps.items() if "0" in k or c >= c_min}
    if kept(dropped):
        fails.append("grounding: couplings dropped (not grounded) pass the totals check")
    if not fails:
        print("ok   %d of %d couplings below %g F grounded, node totals kept; dropping them is caught"
              % (n, len([k for k in caps if "0" not in k]), c_min))
    return fails


if __name__ == "__main__":
    main()
