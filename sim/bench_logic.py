"""Benches of clocked logic (sim/run.py picks them by the recipe's BENCH kind):
  logic    latches and flip-flops: the same events into Icarus and ngspice, outputs sampled
           late in each clock half; swing, current, delay, VCE
  divider  the same, then the highest input frequency at which the output stays locked,
           read on a grid (never bisected). BENCH: ratio, start_at_pins (Q/QN pinned low at
           t = 0, as the model starts; else the model's start phase is found)
"""
import math
import os

import levels as L
from bench_core import crossings, diff_sources, frange, grid_max, interp, prbs, run_icarus


def logic_bench(b, rate=None, ncyc=None, tag="func", compare=True):
    """Same events into Icarus and ngspice; outputs sampled late in each clock half."""
    ins, outs = b.spec["ins"], [tuple(o) for o in b.spec["outs"]]
    T = 1.0 / (rate or L.F_LOGIC)
    ncyc = ncyc or L.N_LOGIC
    tr = T * L.TR_FRAC
    tstop = ncyc * T
    events = [(0.0, "CK", 0)]
    for i in range(ncyc):
        events.append((i * T + T / 2, "CK", 1))
        events.append(((i + 1) * T, "CK", 0))
    if "D" in ins:
        bits = prbs(ncyc)
        events.append((0.0, "D", bits[0]))
        for i in range(1, ncyc):
            events.append((i * T + T / 4, "D", bits[i]))   # mid low phase: T/4 setup
    events = [e for e in events if e[0] < tstop]
    stim = ""
    for p, n in ins.items():
        ev = sorted((t, v) for t, q, v in events if q == p)
        cm, amp = (L.CK_CM, L.SWING_IN) if p == "CK" else (L.D_CM, L.SWING_IN)
        stim += diff_sources(p, n, ev, cm, amp, tr, tstop)
    ic = ""
    if b.spec.get("start_at_pins"):   # start state pinned at the pins: Q low (matches the model)
        ic = ".ic v(Q)=%g v(QN)=%g\n" % (L.D_CM - 0.25, L.D_CM + 0.25)
    samples = [i * T + f * T for i in range(ncyc) for f in (0.45, 0.95)]
    vecs = [p for p in ins] + [n for n in ins.values()] + [x for o in outs for x in o]
    w, err = b.sim(tag, stim + ic, vecs + ["i(vvee)"], ".tran %gp %gp" % (L.TSTEP_PS, tstop * 1e12))
    if err:
        b.check(tag + "_sim", False, err)
        return False
    t = w["time"]
    got = []
    for s in samples:
        got.append(["1" if interp(t, w["v(%s)" % q], s) > interp(t, w["v(%s)" % qn], s) else "0" for q, qn in outs])
    skip = 2 * L.SKIP_CYC
    ok = True
    if compare:
        # a divider whose inner stage has no pin to pin its start state (start_at_pins
        # False) starts where the operating point leaves it (as on silicon), and the model
        # is started in the same phase by 0..ratio-1 extra CK pulses at t = 0 (the one that
        # fits is reported; a divider of any other ratio fits none)
        free = b.spec["kind"] == "divider" and not b.spec.get("start_at_pins")
        phases = range(b.spec["ratio"]) if free else [0]
        best = None
        for ph in phases:
            ev = list(events) + [(k * 3e-15 + 1e-15, "CK", v) for k in range(ph) for v in (1,)] + \
                [(k * 3e-15 + 2e-15, "CK", 0) for k in range(ph)]
            ref = run_icarus(b.cell, os.path.join(b.out, tag), ins, ev, samples, outs)
            bad = [i for i in range(skip, len(samples)) if ref[i] is None or ref[i] != got[i]]
            xs = [i for i in range(skip, len(samples)) if ref[i] and "x" in "".join(ref[i])]
            if best is None or len(bad) + len(xs) < len(best[1]) + len(best[2]):
                best = (ph, bad, xs)
        ph, bad, xs = best
        ok = not bad and not xs
        if free:
            b.r["figures"]["start_phase_ck_pulses"] = ph
        b.check(tag + "_vs_verilog", ok, "%d samples compared, %d mismatches%s" %
                (len(samples) - skip, len(bad), (" first at sample %d" % bad[0]) if bad else ""))
        # a bench that compares nothing proves nothing: the outputs must move
        moves = len(set("".join(g) for g in got[skip:]))
        b.check(tag + "_outputs_toggle", moves > 1, "%d distinct output states" % moves)
    f = b.r["figures"]
    after = 2 * T
    qd = [a - c for a, c in zip(w["v(Q)"], w["v(QN)"])]
    hi = [x for tt, x in zip(t, qd) if tt > after]
    f["swing_diff_mVpp"] = round((max(hi) - min(hi)) * 1e3)
    f["i_vee_mA"] = round(b.current(w, after) * 1e3, 2)
    # delay: output crossing minus the latest input crossing (CK or D) before it
    inx = sorted(crossings(t, [a - c for a, c in zip(w["v(CK)"], w["v(CKN)"])], after))
    if "D" in ins:
        inx = sorted(inx + crossings(t, [a - c for a, c in zip(w["v(D)"], w["v(DN)"])], after))
    dl = []
    for tq, _ in crossings(t, qd, after):
        prev = [ti for ti, _ in inx if ti < tq]
        if prev and tq - prev[-1] < T / 2:
            dl.append(tq - prev[-1])
    if dl:
        dl.sort()
        f["t_in_to_q_ps"] = round(dl[len(dl) // 2] * 1e12, 1)
    b.vce(w, tag)
    return ok


def div_rate_ok(b, fin, tag):
    """Divider locked at fin: output period ratio/fin over the last cycles, full swing."""
    T = 1.0 / fin
    n = b.spec["ratio"]
    ncyc = L.N_DIVRATE * n // 2
    tstop = ncyc * T
    stim = ("VCK CK 0 SIN(%g %g %g)\nVCKN CKN 0 SIN(%g %g %g)\n" %
            (L.CK_CM, L.SWING_IN / 2, fin, L.CK_CM, -L.SWING_IN / 2, fin))
    ic = ".ic v(Q)=%g v(QN)=%g\n" % (L.D_CM - 0.25, L.D_CM + 0.25) if b.spec.get("start_at_pins") else ""
    w, err = b.sim(tag, stim + ic, ["CK", "CKN", "Q", "QN", "i(vvee)"],
                   ".tran %gp %gp" % (min(L.TSTEP_PS, T * 1e12 / 40), tstop * 1e12))
    if err:
        return False, err, w
    t = w["time"]
    qd = [a - c for a, c in zip(w["v(Q)"], w["v(QN)"])]
    start = tstop * 0.4
    xs = [x for x, _ in crossings(t, qd, start)]
    rise = [x for x, d in crossings(t, qd, start) if d == 1]
    if len(xs) < 4:
        return False, "no output toggling after %.0f ps" % (start * 1e12), w
    per = [(xs[i + 2] - xs[i]) for i in range(len(xs) - 2)]
    err_per = max(abs(p - n * T) for p in per) / (n * T)
    amp = max(qd[i] for i in range(len(t)) if t[i] > start) - min(qd[i] for i in range(len(t)) if t[i] > start)
    # locked, not free-running near fin/2: every output edge keeps the same phase to
    # the input clock (circular spread of the edge phase in units of the input period)
    ph = [2 * math.pi * ((x % T) / T) for x in rise]
    cs, sn = sum(math.cos(p) for p in ph) / len(ph), sum(math.sin(p) for p in ph) / len(ph)
    spread = math.sqrt(max(0.0, -2 * math.log(max(1e-12, math.hypot(cs, sn))))) / (2 * math.pi)
    ok = err_per < 0.05 and spread < 0.05 and amp > L.MIN_INTERNAL_SWING
    return ok, "period error %.1f%%, phase spread %.3f T, swing %.0f mVpp" % (err_per * 100, spread, amp * 1e3), w


def div_bench(b):
    """Dividers: the model comparison, then the highest input frequency at which the
    output stays locked, read on a grid (never bisected)."""
    ok = logic_bench(b)
    req = L.DIV_MIN_GHZ[b.a.corner]
    det = {}

    def ok_at(g):
        r, d, w = div_rate_ok(b, g * 1e9, "rate_%g" % g)
        det[g] = d
        if w:
            b.vce(w, "rate")
        return r
    fmax, seen = grid_max(frange(*L.DIV_GRID), ok_at)
    f = b.r["figures"]
    f["fmax_GHz"] = fmax or 0
    f["fmax_grid_GHz"] = "%g..%g step %g" % L.DIV_GRID
    f["fmax_first_fail_GHz"] = next((g for g, v in seen.items() if not v), None)
    b.check("div_fmax", fmax is not None and fmax >= req,
            "max input %s GHz on the %s GHz grid (required >= %g GHz)%s" %
            ("%g" % fmax if fmax else "none", f["fmax_grid_GHz"], req,
             "; first fail %g GHz: %s" % (f["fmax_first_fail_GHz"], det[f["fmax_first_fail_GHz"]])
             if f["fmax_first_fail_GHz"] else ""))
    return ok


# -------------------------------------------------------------------- demux --
