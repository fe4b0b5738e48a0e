#!/usr/bin/env python3
"""The benches' limits (docs/specification.md, Checks: a case just past each limit), each judged by the gate's own code on synthetic records or
waveforms (no simulation, no build), just inside and just past the limit on each side, with the
limit itself on the side the code puts it; then again with the gate's comparison reversed in a
copy (tests/cases/limits/*.patch, deliberate test bugs), where the just-past cases must give the
wrong verdict (tests/limits.py):
- VCE (sim/bench_core.py Bench.vce, worst <= VCE_LIMIT): 1.600 V passes, 1.601 V fails; three
  npns, one of them at 1.601 V, fail; in the bias bench each run's own check (vce_dc, vce_load,
  vce_startup) fails at 1.601 V while the others pass; the rate sweep's vce_rate keeps its worst
  run (1.601 V, then 1.0 V, fails);
- the swing window (sim/bench_core.py swing_ok, SWING_50_MV, whole mV both bounds in): 339 and
  461 mVp-p fail, 340 and 460 pass; through settled_swing (rounded to the mV) 339.4 and 460.6 mV
  fail, 339.6 and 460.4 pass;
- the tail-current window (sim/bench_dc.py bias, ecl_biasref's tail_mA +- tol, both bounds
  in) for tail_current, tail_current_loaded and startup, 1 uA past each bound; the start-up's
  match to the steady current (within 1 %, in);
- the divider's lock (sim/bench_logic.py div_rate_ok: period error < 5 %, phase spread
  < 0.05 T, swing > MIN_INTERNAL_SWING, all strict): each just inside and just past, one at a
  time; a swing of exactly 300 mV fails;
- the DEMUX's divided-clock lock (sim/eye.py lock_ok, spread <= 0.25 Tb): 0.2499 passes, 0.2501
  fails;
- the eye height (sim/bench_demux.py eye_run, height >= EYE_MIN_MV): a 1:2 DEMUX's PRBS7 outputs
  at 40.0 mV pass, 39.9 mV fail, on both channels or on one;
- the Liberty re-simulation (sim/liberty.py arc: |ngspice - Liberty| <= 10 % of the Liberty
  lookup): +10.0 % and -10.0 % pass, +10.1 % and -10.1 % fail;
- the independent Liberty check (sim/lib_verify.py within, per entry type of TOL: within the
  larger of its relative tolerance and its floor): at the tolerance on each side passes, 0.01
  past it fails; where the floor rules (a delay or transition of 1.00), the same at the floor
  (lib_verify_tol.patch reverses the comparison, lib_verify_floor.patch takes the lesser of
  the two bounds for the larger)."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import limits  # noqa: E402
from synthetic import edge_wave as wave  # noqa: E402


def grid(tstop, dt):
    return [k * dt for k in range(int(round(tstop / dt)) + 1)]


def cases(tree, work):
    sys.path.insert(0, os.path.join(tree, "sim"))
    import bench_core
    import bench_dc
    import bench_demux
    import bench_logic
    import cells
    import eye
    import levels as L
    out = []

    def bench(cell="ecl_x", npns=(("xdut.q1", "c", "e"),), spec=None):
        b = object.__new__(bench_core.Bench)
        b.cell, b.npns, b.vce_seen, b.spec, b.out = cell, list(npns), {}, spec, work
        b.r = {"checks": {}, "figures": {}, "netlist": "synthetic"}
        return b

    # --- VCE: worst <= VCE_LIMIT (the limit passes)
    def vce(values):
        b = bench(npns=[("xdut.q%d" % i, "c%d" % i, "e%d" % i) for i in range(len(values))])
        w = {"time": [0.0, 1e-12]}
        for i, v in enumerate(values):
            w["v(c%d)" % i], w["v(e%d)" % i] = [0.0, v], [0.0, 0.0]
        b.vce(w, "func")
        c = b.r["checks"]["vce_func"]
        return c["ok"], c["detail"]
    assert L.VCE_LIMIT == 1.60
    for v, want in ((1.599, True), (1.600, True), (1.601, False)):
        out.append(("vce %.3f V" % v, want) + vce([v]))
    ok, d = vce([1.0, 1.601, 0.9])
    out.append(("vce: three npns, one at 1.601 V", False, ok or "xdut.q1" not in d, d))

    # --- the swing window: SWING_50_MV[0] <= sw <= SWING_50_MV[1], whole mV
    lo, hi = L.SWING_50_MV
    for sw, want in ((lo - 1, False), (lo, True), (hi, True), (hi + 1, False)):
        out.append(("swing %d mVpp" % sw, want, bench_core.swing_ok(sw), ""))
    for mv, want in ((lo - 0.6, False), (lo - 0.4, True), (hi + 0.4, True), (hi + 0.6, False)):
        a = mv / 2e3
        ts = [k * 1e-12 for k in range(8)]
        sw = bench_core.settled_swing(ts, [a, -a] * 4, ts)
        out.append(("swing settled at %.1f mVpp (read as %s)" % (mv, sw), want, bench_core.swing_ok(sw), sw))

    # --- the tail-current window: tail_mA * (1 - tol) <= i <= tail_mA * (1 + tol), mA
    spec = cells.load("ecl_biasref").BENCH
    tlo, thi = spec["tail_mA"] * (1 - spec["tol"]), spec["tail_mA"] * (1 + spec["tol"])

    def amps(ma):
        """A current in A that reads ma as the bench reads it (i * 1e3): exactly, for the
        window's bounds (the case at the limit must be at it, not a rounding off it)."""
        a = ma / 1e3
        for _ in range(8):
            if a * 1e3 == ma:
                return a
            a = math.nextafter(a, math.inf if a * 1e3 < ma else -math.inf)
        if ma in (tlo, thi):
            raise SystemExit("no current reads the bound %r mA exactly" % ma)
        return ma / 1e3

    def bias(i, il=None, i_s=None, vce=None):
        """The bias bench on three runs (dc, load, startup) whose replica tail carries i, il and
        i_s mA, and whose npn sees the VCE vce[run] (1.0 V unless given)."""
        il, i_s = i if il is None else il, i if i_s is None else i_s
        b = bench(cell="ecl_biasref", spec=spec)
        runs = {"dc": amps(i), "load": amps(il), "startup": amps(i_s)}

        def sim(tag, stim, vecs, tran, extra="", vee=None):
            x = runs[tag]
            return {"time": [0.0, 1e-12], "v(VBIAS)": [-1.57, -1.57 + (0.0 if tag != "load" else -0.001)],
                    "i(virep)": [x, x], "i(vvee)": [3e-3, 3e-3], "v(c)": [0.0, (vce or {}).get(tag, 1.0)],
                    "v(e)": [0.0, 0.0]}, None
        b.sim = sim
        bench_dc.bias(b)
        return b.r["checks"]
    step = 0.001   # mA: 1 uA
    for ma, want in ((tlo - step, False), (tlo, True), (thi, True), (thi + step, False)):
        c = bias(ma)
        out.append(("tail_current %.3f mA" % ma, want, c["tail_current"]["ok"], c["tail_current"]["detail"]))
    for ma, want in ((tlo - step, False), (tlo, True), (thi, True), (thi + step, False)):
        c = bias(spec["tail_mA"], il=ma)
        out.append(("tail_current_loaded %.3f mA (unloaded %.3f)" % (ma, spec["tail_mA"]), want,
                    c["tail_current_loaded"]["ok"], c["tail_current_loaded"]["detail"]))
        if not want:
            out.append(("tail_current at %.3f mA beside the loaded one at %.3f mA" % (spec["tail_mA"], ma), True,
                        c["tail_current"]["ok"], c["tail_current"]["detail"]))
    for steady, ma, want in ((tlo, tlo - step, False), (tlo, tlo, True), (thi, thi, True), (thi, thi + step, False)):
        c = bias(steady, i_s=ma)
        out.append(("startup %.3f mA (steady %.3f)" % (ma, steady), want, c["startup"]["ok"], c["startup"]["detail"]))
    # the start-up within 1 % of the steady current (0.020 mA of 2.000)
    for ma, want in ((1.979, False), (1.981, True), (2.019, True), (2.021, False)):
        c = bias(2.0, i_s=ma)
        out.append(("startup %.3f mA, steady 2.000 (1 %% = 0.020)" % ma, want, c["startup"]["ok"], c["startup"]["detail"]))

    # the VCE of each of the bias bench's runs, one at a time just past the limit
    for tag in ("dc", "load", "startup"):
        for v, want in ((1.600, True), (1.601, False)):
            c = bias(spec["tail_mA"], vce={tag: v})
            out.append(("vce_%s %.3f V (the other runs at 1.0 V)" % (tag, v), want, c["vce_" + tag]["ok"],
                        c["vce_" + tag]["detail"]))
            others = [t for t in ("dc", "load", "startup") if t != tag]
            out.append(("vce_%s at 1.0 V beside vce_%s at %.3f V" % ("/".join(others), tag, v), True,
                        all(c["vce_" + t]["ok"] for t in others), ""))
    # the rate sweep's runs share one check (vce_rate): the worst over every run is kept, so a
    # run just past the limit fails it whatever runs after it
    for first, want in ((1.600, True), (1.601, False)):
        b = bench()
        for v in (first, 1.0):
            b.vce({"time": [0.0, 1e-12], "v(c)": [0.0, v], "v(e)": [0.0, 0.0]}, "rate")
        c = b.r["checks"]["vce_rate"]
        out.append(("vce_rate: a rate run at %.3f V, then one at 1.0 V" % first, want, c["ok"], c["detail"]))

    # --- the divider's lock (div_rate_ok): err_per < 0.05 and spread < 0.05 and amp > MIN_INTERNAL_SWING
    fin, n = 80e9, 2
    T = 1.0 / fin
    tstop = L.N_DIVRATE * n // 2 * T
    start = 0.4 * tstop

    def div(amp=0.4, rise_off=lambda k: 0.0, fall_off=lambda k: 0.0):
        b = bench(cell="ecl_div2", spec={"ratio": n, "start_at_pins": True})
        edges = []
        for k in range(int(tstop / (n * T)) + 1):
            r = k * n * T + 0.3 * T + rise_off(k)
            edges += [(r, amp / 2), (r + n * T / 2 + fall_off(k), -amp / 2)]
        ts = grid(tstop, 0.1e-12)
        qd = wave(ts, -amp / 2, [e for e in edges if e[0] < tstop - 1e-12], 2e-12)

        def sim(tag, stim, vecs, tran, extra="", vee=None):
            return {"time": ts, "v(Q)": qd, "v(QN)": [0.0] * len(ts), "v(CK)": [0.0] * len(ts),
                    "v(CKN)": [0.0] * len(ts), "i(vvee)": [0.0] * len(ts)}, None
        b.sim = sim
        ok, detail, w = bench_logic.div_rate_ok(b, fin, "rate")
        return ok, detail

    def spread_of(rises):
        """Circular standard deviation of the rising edges' phase to the input clock, in input
        periods (the phase spread the lock is stated in)."""
        ph = [2 * math.pi * ((x % T) / T) for x in rises]
        c, s = sum(map(math.cos, ph)) / len(ph), sum(map(math.sin, ph)) / len(ph)
        return math.sqrt(-2 * math.log(math.hypot(c, s))) / (2 * math.pi)
    out.append(("div lock: a clean divided clock", True) + div())
    # period error: one falling edge late by frac * n T (the rises, their phase, untouched)
    k0 = int(start / (n * T)) + 3
    for frac, want in ((0.0499, True), (0.0501, False)):
        out.append(("div lock: period error %.2f %%" % (frac * 100), want) +
                    div(fall_off=lambda k, f=frac: f * n * T if k == k0 else 0.0))
    # phase spread: the edges' delay ramped from -d to +d over the cycles after the start
    ks = [k for k in range(int(tstop / (n * T)) + 1) if k * n * T + 0.3 * T > start and k * n * T + 0.3 * T < tstop]

    def ramp(d):
        return lambda k: -d if k < ks[0] else d * (2.0 * (min(k, ks[-1]) - ks[0]) / (ks[-1] - ks[0]) - 1)

    def d_for(target):
        a, z = 0.0, 0.2 * T
        for _ in range(200):
            m = (a + z) / 2
            r = ramp(m)
            s = spread_of([k * n * T + 0.3 * T + r(k) for k in ks])
            a, z = (m, z) if s < target else (a, m)
        return (a + z) / 2
    for target, want in ((0.0499, True), (0.0501, False)):
        d = d_for(target)
        out.append(("div lock: phase spread %.4f T" % target, want) + div(rise_off=ramp(d), fall_off=lambda k: 0.0))
    # the swing: strictly above MIN_INTERNAL_SWING (300 mV itself fails)
    for mv, want in ((299, False), (300, False), (301, True)):
        out.append(("div lock: swing %d mVpp" % mv, want) + div(amp=mv / 1e3))

    # --- the DEMUX's divided-clock lock (eye.lock_ok): edge delay spread <= 0.25 Tb
    Tb = 10e-12
    for s, want in ((0.2499, True), (0.2501, False)):
        rises = [Tb / 2 + 2 * k * Tb + 0.4 * Tb + (s / 2 if k % 2 else -s / 2) * Tb for k in range(20)]
        ok, idx, why = eye.lock_ok(rises, Tb, Tb / 2, 2)
        out.append(("DEMUX lock: edge delay spread %.4f Tb" % s, want, ok, why))

    # --- the eye height (bench_demux.eye_run): each channel's height >= EYE_MIN_MV
    dspec = cells.load("ecl_demux12").BENCH
    rate = 10e9

    def eye_case(heights):
        b = bench(cell="ecl_demux12", spec=dspec)
        Tb = 1.0 / rate
        chans = sorted(dspec["order"])
        nn = len(chans)
        ck, ckn, ratio = dspec["clock"]
        nbits = max(L.EYE_SETTLE_BITS, 6 * nn) + nn * (L.EYE_BITS + 1)
        bits = bench_core.prbs(nbits, 0x5A)
        ts = grid(nbits * Tb, 1e-12)
        rises = [(0.75 + ratio * k) * Tb for k in range(nbits // ratio + 1)]
        w = {"time": ts, "v(%s)" % ck: wave(ts, -0.2, [e for r in rises for e in ((r, 0.2), (r + Tb, -0.2))], 10e-12),
             "v(%s)" % ckn: [0.0] * len(ts)}
        for q in chans:
            h = heights[q]
            # word k starts half a bit after the divided clock's rising edge k and holds the
            # input bits of word k - 1, each channel at its stated position in the word
            lv = [h / 2 if (bits[nn * (k - 1) + dspec["order"][q]] if k >= 1 else 0) else -h / 2 for k in range(len(rises))]
            edges = [(r + 0.5 * Tb, v) for r, v in zip(rises, lv)]
            w["v(%s)" % q] = wave(ts, -h / 2, [e for e in edges if e[0] < ts[-1]], 20e-12)
            w["v(%sN)" % q] = [0.0] * len(ts)
        b.sim = lambda tag, stim, vecs, tran, extra="", vee=None: (w, None)
        ok, info, _ = bench_demux.eye_run(b, rate, "eye")
        return ok, "%s; %s" % ({q: c.get("eye_height_mV") for q, c in info["channels"].items()},
                               info.get("why") or info.get("lock"))
    chans = sorted(dspec["order"])
    for mv, want in ((39.9, False), (40.0, True), (40.1, True)):
        out.append(("eye %.1f mV on every channel" % mv, want) + eye_case({q: mv / 1e3 for q in chans}))
    for q in chans:
        hs = {x: 0.1 for x in chans}
        hs[q] = 0.0399
        out.append(("eye 39.9 mV on %s, 100 mV on the others" % q, False) + eye_case(hs))

    # --- the Liberty re-simulation (liberty.py arc): |sim - lib| <= 0.10 * |lib|
    import liberty
    lib = os.path.join(work, "flat.lib")
    open(lib, "w").write('library (x) {\n lu_table_template (delay_2x2) {\n  index_1 ("4.0, 10.0");\n'
                         '  index_2 ("2.0, 10.0");\n }\n cell (ecl_dlatch_lo) {\n  pin (Q) {\n   timing () {\n'
                         '    related_pin : "CK";\n    cell_rise (delay_2x2) {\n      values ("10.0, 10.0", \\\n'
                         '              "10.0, 10.0");\n    }\n   }\n  }\n }\n}\n')

    def arc(sim_ps):
        liberty.Deck = lambda *a, **k: None
        liberty.table_point = lambda deck, spec, slew, load, tag: {"CK": {"rise": sim_ps}}
        argv = sys.argv
        sys.argv = ["liberty.py", "arc", "--cell", "ecl_dlatch_lo", "--corner", "typ", "--netlist", "none",
                    "--lib", lib, "--out", work]
        try:
            liberty.main()
            code = 0
        except SystemExit as e:
            code = e.code
        finally:
            sys.argv = argv
        return code == 0, "exit %s" % code
    for ps, want in ((8.99, False), (9.0, True), (11.0, True), (11.01, False)):
        out.append(("Liberty re-simulation %.2f ps against the table's 10.00 ps" % ps, want) + arc(ps))

    # --- the independent Liberty check (sim/lib_verify.py within: |sim - lib| <= max(rel |lib|, floor))
    import lib_verify
    for kind, (rel, floor) in sorted(lib_verify.TOL.items()):
        d = round(rel * 10.0, 6)
        for sim, want in ((10.0 + d, True), (10.0 + d + 0.01, False), (10.0 - d, True), (10.0 - d - 0.01, False)):
            out.append(("lib_verify %s %.2f against the Liberty's 10.00" % (kind, sim), want,
                        lib_verify.within(sim, 10.0, lib_verify.TOL[kind]), "rel %g, floor %g" % (rel, floor)))
        if floor > rel * 1.0:
            for sim, want in ((1.0 + floor, True), (1.0 + floor + 0.01, False), (1.0 - floor, True),
                              (1.0 - floor - 0.01, False)):
                out.append(("lib_verify %s %.2f against the Liberty's 1.00 (its floor)" % (kind, sim), want,
                            lib_verify.within(sim, 1.0, lib_verify.TOL[kind]), "rel %g, floor %g" % (rel, floor)))
    return out


PLANTED = [
    ("vce.patch", ["vce 1.599 V", "vce 1.601 V", "vce: three npns, one at 1.601 V", "vce_dc 1.601 V (the other runs at 1.0 V)",
                   "vce_load 1.601 V (the other runs at 1.0 V)", "vce_startup 1.601 V (the other runs at 1.0 V)",
                   "vce_rate: a rate run at 1.601 V, then one at 1.0 V"]),
    ("swing_low.patch", ["swing 339 mVpp", "swing settled at 339.4 mVpp (read as 339)"]),
    ("swing_high.patch", ["swing 461 mVpp", "swing settled at 460.6 mVpp (read as 461)"]),
    ("tail_low.patch", ["tail_current 1.699 mA", "tail_current_loaded 1.699 mA (unloaded 2.000)",
                        "startup 1.699 mA (steady 1.700)"]),
    ("tail_high.patch", ["tail_current 2.301 mA", "tail_current_loaded 2.301 mA (unloaded 2.000)",
                         "startup 2.301 mA (steady 2.300)"]),
    ("startup_match.patch", ["startup 1.979 mA, steady 2.000 (1 % = 0.020)", "startup 2.021 mA, steady 2.000 (1 % = 0.020)"]),
    ("div_period.patch", ["div lock: period error 5.01 %"]),
    ("div_spread.patch", ["div lock: phase spread 0.0501 T"]),
    ("div_swing.patch", ["div lock: swing 299 mVpp", "div lock: swing 301 mVpp"]),
    ("demux_lock.patch", ["DEMUX lock: edge delay spread 0.2499 Tb", "DEMUX lock: edge delay spread 0.2501 Tb"]),
    ("eye_height.patch", ["eye 39.9 mV on every channel", "eye 40.1 mV on every channel"]),
    ("liberty_tol.patch", ["Liberty re-simulation 8.99 ps against the table's 10.00 ps",
                           "Liberty re-simulation 11.01 ps against the table's 10.00 ps"]),
    ("lib_verify_tol.patch", ["lib_verify delay 11.01 against the Liberty's 10.00", "lib_verify delay 8.99 against the Liberty's 10.00",
                              "lib_verify transition 11.51 against the Liberty's 10.00",
                              "lib_verify transition 8.49 against the Liberty's 10.00",
                              "lib_verify capacitance 11.51 against the Liberty's 10.00",
                              "lib_verify capacitance 8.49 against the Liberty's 10.00",
                              "lib_verify leakage 10.21 against the Liberty's 10.00",
                              "lib_verify leakage 9.79 against the Liberty's 10.00"]),
    ("lib_verify_floor.patch", ["lib_verify delay 1.25 against the Liberty's 1.00 (its floor)",
                                "lib_verify delay 0.75 against the Liberty's 1.00 (its floor)",
                                "lib_verify transition 1.50 against the Liberty's 1.00 (its floor)",
                                "lib_verify transition 0.50 against the Liberty's 1.00 (its floor)"]),
]

if __name__ == "__main__":
    limits.run(__file__, cases, PLANTED)
