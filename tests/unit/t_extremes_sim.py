#!/usr/bin/env python3
"""The benches' worst, least and greatest values (docs/specification.md, Checks: extremes in both orders), each
taken by the bench's own code on synthetic waveforms or stubbed runs (no simulation, no
build), on unequal inputs given with the extreme first and with it last; the value and,
where the bench names it, the item holding it (the npn, the channel, the level). Then again
on a copy of the code with min and max exchanged (tests/cases/extremes/*.patch, deliberate
test bugs; tests/limits.py), where the cases must give the wrong answer:
- sim/bench_core.py vce_check: the worst VCE over the npns and time, and the npn (vce_worst.patch);
  Bench.vce: the figure vce_max / vce_dev over every run (vce_figure.patch), and a tag's check
  kept at its worst run (vce_seen.patch);
- sim/bench_core.py grid_max: the highest grid point up to the first failure (grid_lowest.patch);
- sim/bench_demux.py eye_rate: the top rate on the grid, and the least eye height and width
  over the channels at it (eye_height_at_max.patch, eye_width_at_max.patch);
- sim/bench_demux.py sampled_bench (1:2): the swing_diff figure is the lower channel's, and the
  swing window judges both the lower and the higher one (demux12_swing_min.patch,
  demux12_swing_max.patch); words_bench (1:4): swing_diff is the least of four
  (demux14_swing.patch);
- sim/eye.py channel_eye: the eye height, min(ones) - max(zeros), and the width, UI less the
  crossings' peak-to-peak spread (eye_height_swap.patch, eye_width_swap.patch); edge_indices:
  the divided clock's edge delay spread that lock_ok judges (eye_spread_swap.patch);
- sim/bench_dc.py antenna: the worse leakage of the two levels and the level (antenna_least.patch);
  open_rails: the larger of the two rail currents (fill_open_least.patch); decap: the spread of
  C over the sweep and the range its check states (decap_spread_swap.patch, decap_range.patch);
- sim/bench_demux.py sampled_bench: each channel's peak-to-peak figure (demux12_peak.patch);
- sim/bench_buffer.py buffer: the input swing (termination) and the output levels from the
  greatest and least samples (buffer_levels.patch); driver: the differential peak-to-peak and
  Y's highest and lowest level (driver_levels.patch);
- sim/bench_logic.py logic_bench: the model's start phase with the fewest mismatches, the first
  or the last of the phases tried (logic_phase.patch), the output swing from Q's greatest and
  least samples (logic_swing.patch), the delay from the latest input crossing before the
  output's (logic_delay.patch); div_rate_ok: the worst period error over the cycles and Q's
  swing, the late edge and the extremes early or late in the window (div_period_max.patch,
  div_amp.patch); sim/bench_demux.py words_bench: the model's start phase with the fewest
  mismatches (demux14_phase.patch)."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import limits  # noqa: E402
from testlib import TOP  # noqa: E402

EXTREMES = os.path.join(TOP, "tests", "cases", "extremes")


class Stop(Exception):
    """Raised by a stub to end a bench after the part under test."""


def cases(tree, work):
    sys.path.insert(0, os.path.join(tree, "sim"))
    import bench_buffer
    import bench_core
    import bench_dc
    import bench_demux
    import cells
    import eye
    import levels as L
    out = []

    def case(name, got, want):
        out.append((name, True, got == want, "got %r, want %r" % (got, want)))

    def bench(cell="ecl_x", npns=(("xdut.q1", "c", "e"),), spec=None):
        b = object.__new__(bench_core.Bench)
        b.cell, b.npns, b.vce_seen, b.spec, b.out = cell, list(npns), {}, spec, work
        b.r = {"checks": {}, "figures": {}, "netlist": "synthetic"}
        return b

    # --- VCE: the worst over the npns and over time, and the npn that has it
    def vce_wave(peaks, names):
        """Each npn's VCE 0.2 V, then its peak, then 0.3 V; a missing one stays at 0.2 V."""
        w = {"time": [0.0, 1e-12, 2e-12]}
        for i, nm in enumerate(names):
            w["v(c%d)" % i], w["v(e%d)" % i] = [0.2, peaks.get(nm, 0.2), 0.4], [0.0, 0.0, 0.1]
        return w

    def npns(names):
        return [(nm, "c%d" % i, "e%d" % i) for i, nm in enumerate(names)]
    three = [("xdut.qa", 1.25), ("xdut.qb", 0.7), ("xdut.qc", 0.9)]
    for label, order in (("the worst npn first", three), ("the worst npn last", three[::-1])):
        names = [n for n, _ in order]
        v, who = bench_core.vce_check(vce_wave(dict(order), names), npns(names))
        case("vce_check, %s" % label, (round(v, 6), who), (1.25, "xdut.qa"))

    names = ["xdut.qa", "xdut.qb", "xdut.qc"]
    runs = [("func", {"xdut.qa": 1.25}), ("rate", {"xdut.qb": 0.95})]
    for label, order in (("the worse run first", runs), ("the worse run last", runs[::-1])):
        b = bench(npns=npns(names))
        for tag, pk in order:
            b.vce(vce_wave(pk, names), tag)
        f = b.r["figures"]
        case("vce_max over the runs, %s" % label, (f.get("vce_max"), f.get("vce_dev")), (1.25, "xdut.qa"))
    same = [{"xdut.qa": 1.25}, {"xdut.qc": 0.95}]
    for label, order in (("the worse run first", same), ("the worse run last", same[::-1])):
        b = bench(npns=npns(names))
        for pk in order:
            b.vce(vce_wave(pk, names), "rate")
        c = b.r["checks"]["vce_rate"]
        case("vce_rate kept at its worst run, %s" % label, c["detail"].split(" (")[0],
             "worst VCE 1.250 V at xdut.qa")

    # --- grid_max: the highest point below which (and at which) every point passed
    g = bench_core.frange(10.0, 20.0, 2.0)
    case("grid_max: every point passes (the top is the last point)", bench_core.grid_max(g, lambda x: True)[0], 20.0)
    case("grid_max: the points above 14 fail", bench_core.grid_max(g, lambda x: x <= 14.0)[0], 14.0)
    case("grid_max: the first point fails", bench_core.grid_max(g, lambda x: x > 10.0)[0], None)
    case("grid_max: 14 fails, 16 and above would pass", bench_core.grid_max(g, lambda x: x != 14.0)[0], 12.0)

    # --- eye_rate: the top rate, and the least eye over the channels at it
    dspec = cells.load("ecl_demux12").BENCH

    def eye_rate(chans, top):
        """eye_run stubbed: every rate up to top passes with the channels' (height mV, width ps)."""
        b = bench(cell="ecl_demux12", spec=dspec)

        def run(b_, rate, tag, seed=0x5A, pattern=None, phase=0.0):
            ok = rate <= top * 1e9 * (1 + 1e-9)
            ch = {q: dict(eye_height_mV=h, eye_width_ps=wd, bits=L.EYE_BITS, decoded=True) for q, (h, wd) in chans}
            return ok, dict(lock="locked, synthetic", channels=ch, fixed_phase_ok=ok), None
        bench_demux.eye_run = run
        rmax = bench_demux.eye_rate(b)
        f = b.r["figures"]
        return rmax, f.get("rate_max_eye_Gbps"), f.get("eye_height_at_max_mV"), f.get("eye_width_at_max_ps")
    lowest = [("Q1", (45.0, 31.5)), ("Q2", (80.0, 40.0))]
    swapped = [("Q1", (80.0, 40.0)), ("Q2", (45.0, 31.5))]
    for label, chans in (("the lower channel first", lowest), ("the lower channel last", swapped)):
        case("eye_rate: top rate and least eye at it, %s" % label, eye_rate(chans, 30.0), (30.0, 30.0, 45.0, 31.5))
    case("eye_rate: every rate of the grid passes", eye_rate(lowest, 200.0)[:2], (120.0, 120.0))

    # --- the 1:2 DEMUX's swing: swing_diff the lower channel's, the window on both
    def demux12(q1, q2):
        b = bench(cell="ecl_demux12", spec=dspec)
        ts = [k * 100e-12 for k in range(16)]
        w = {"time": ts, "i(vvee)": [-20e-3] * 16, "v(c)": [1.0] * 16, "v(e)": [0.0] * 16}
        for q, mv in (("Q1", q1), ("Q2", q2)):
            w["v(%s)" % q] = [mv / 2e3, -mv / 2e3] * 8
            w["v(%sN)" % q] = [0.0] * 16
        bench_demux.demux_run = lambda b_, rate, tag, compare, load50=True, shift=None: (
            True, dict(ch1="01", ch2="01", align=0, samples=list(ts)), w)
        bench_demux.sampled_bench(b)
        f = b.r["figures"]
        return f["swing_diff_mVpp"], b.r["checks"]["swing_2x50"]["ok"], f["peak50_Q1_mVpp"], f["peak50_Q2_mVpp"]
    for q1, q2, want in ((350, 300, (300, False)), (300, 350, (300, False)), (350, 480, (350, False)),
                         (480, 350, (350, False)), (350, 400, (350, True)), (400, 350, (350, True))):
        case("1:2 DEMUX swing: Q1 %d, Q2 %d mVpp" % (q1, q2), demux12(q1, q2), want + (q1, q2))

    # --- the 1:4 DEMUX's swing_diff: the least of the four channels
    spec14 = cells.load("ecl_demux14").BENCH

    def demux14(mvs, good=None):
        """words_bench with eye_run stubbed: the pattern runs give each channel its swing; with
        good given, the PRBS run too, and the model (run_icarus stubbed) matches the circuit
        only when started with `good` extra CK pulses, 2 words more off per pulse away from it."""
        b = bench(cell="ecl_demux14", spec=spec14)
        ts = [k * 100e-12 for k in range(16)]
        w = {"time": ts, "i(vvee)": [-20e-3] * 16, "v(c)": [1.0] * 16, "v(e)": [0.0] * 16}
        raw = {q: (list(ts), [], [mv / 2e3, -mv / 2e3] * 8) for q, mv in mvs.items()}
        for q, (_, _, d) in raw.items():
            w["v(%s)" % q], w["v(%sN)" % q] = d, [0.0] * 16

        def run(b_, rate, tag, seed=0x5A, pattern=None, phase=0.0):
            if not tag.startswith("pattern") and good is None:
                raise Stop()
            return True, dict(_raw=raw, _rises=[], lock="locked, synthetic", channels={}), w
        bench_demux.eye_run = run

        def icarus(cell, rundir, ins, ev, samples, outs, init=None):
            ph = sum(1 for x, p, v in ev if p == "CK" and v == 1 and x < 1e-14)
            got = [["1" if bench_core.interp(ts, w["v(%s)" % q], x) > 0 else "0" for q, _ in outs] for x in samples]
            miss = set(range(2 * abs(ph - good)))
            return [[("0" if g == "1" else "1") for g in row] if i in miss else row for i, row in enumerate(got)]
        bench_demux.run_icarus = icarus
        try:
            bench_demux.words_bench(b)
        except Stop:
            pass
        if good is not None:
            return b.r["figures"].get("model_start_phase_ck_pulses"), b.r["checks"]["demux_vs_verilog"]["ok"]
        return b.r["figures"].get("swing_diff_mVpp")
    for label, mvs in (("the least first", dict(Q1=350, Q2=420, Q3=400, Q4=440)),
                       ("the least last", dict(Q1=440, Q2=400, Q3=420, Q4=350))):
        case("1:4 DEMUX swing_diff, %s" % label, demux14(mvs), 350)
    for good in (0, 3):
        case("1:4 DEMUX model matched at start phase %d (of 0..3)" % good,
             demux14(dict(Q1=400, Q2=400, Q3=400, Q4=400), good), (good, True))

    # --- eye.channel_eye: height min(ones) - max(zeros), width UI - peak-to-peak crossing spread
    ui, tr, dt = 100e-12, 10e-12, 0.5e-12

    def channel(levels, jit):
        """A channel holding levels[k] over bit k, each crossing k (between bits k-1 and k)
        at k UI + jit[k - 1] exactly, linear over tr around it."""
        n = len(levels)
        ts = [i * dt for i in range(int(round(n * ui / dt)) + 1)]
        d = []
        for t in ts:
            j = min(max(int(round(t / ui)), 1), n - 1)
            a, z = levels[j - 1], levels[j]
            t0 = j * ui + jit[j - 1] - tr * (-a) / (z - a)
            d.append(a if t < t0 else z if t > t0 + tr else a + (z - a) * (t - t0) / tr)
        e = eye.channel_eye(ts, d, ui, 0.6 * ui, n * ui)
        return round(e["height"], 9), round(e["width"] * 1e12, 6)
    lv = [-0.2, 0.10, -0.05, 0.30, -0.25, 0.22, -0.30, 0.28, -0.18, 0.26, -0.22, 0.24]
    lv_last = [-0.2, 0.24, -0.22, 0.26, -0.18, 0.28, -0.30, 0.22, -0.25, 0.30, -0.05, 0.10]
    ps = 1e-12
    jit = [3 * ps, -2 * ps, 0.0, 0.5 * ps, -0.5 * ps, 1 * ps, 0.0, -1 * ps, 0.5 * ps, 0.0, 1 * ps]
    case("eye height and width, the inner levels and the widest crossings first", channel(lv, jit), (0.15, 95.0))
    case("eye height and width, the inner levels and the widest crossings last",
         channel(lv_last, jit[::-1]), (0.15, 95.0))

    # --- eye.edge_indices: the edges' delay spread (lock_ok judges it)
    Tb = 10e-12
    dl = [0.10, -0.05, 0.0, 0.03, -0.02, 0.01]
    for label, ds in (("the extremes first", dl), ("the extremes last", dl[::-1])):
        rises = [Tb / 2 + 2 * k * Tb + 0.4 * Tb + x * Tb for k, x in enumerate(ds)]
        idx, mu, spread = eye.edge_indices(rises, Tb, Tb / 2)
        case("divided clock's edge delay spread, %s" % label, round(spread / Tb, 9), 0.15)
        ok = eye.lock_ok(rises, Tb, Tb / 2, 2, max_spread=0.14)[0]
        case("lock_ok at a stated spread of 0.14 Tb, %s" % label, ok, False)

    # --- antenna: the worse of the two levels' leakage, and the level
    aspec = cells.load("ecl_antenna").BENCH

    def antenna(i0, i1):
        b = bench(cell="ecl_antenna", npns=(), spec=aspec)
        cur = {"dc_0mV": i0, "dc_%dmV" % round(L.SWING_IN * 1e3): i1}
        b.sim = lambda tag, stim, vecs, tran, extra="", vee=None: ({"time": [0.0], "i(va)": [cur[tag]]}, None)
        bench_dc.antenna(b)
        c = b.r["checks"]["antenna_reverse"]
        m = re.search(r"worst (\S+) A at (\S+) V", c["detail"])
        return b.r["figures"]["leak_A"], c["ok"], m.group(0) if m else c["detail"]
    at1 = "%.2f" % -L.SWING_IN
    case("antenna: the worse leakage at -%g V (last)" % L.SWING_IN, antenna(0.2e-9, -0.6e-9),
         (-6e-10, True, "worst -6e-10 A at %s V" % at1))
    case("antenna: the worse leakage at 0 V (first)", antenna(-0.6e-9, 0.2e-9), (-6e-10, True, "worst -6e-10 A at 0.00 V"))
    case("antenna: 1.5 nA at -%g V beside 0.2 nA" % L.SWING_IN, antenna(0.2e-9, 1.5e-9)[:2], (1.5e-9, False))
    case("antenna: 1.5 nA at 0 V beside 0.2 nA", antenna(1.5e-9, 0.2e-9)[:2], (1.5e-9, False))

    # --- a filler: the larger of the two rails' currents
    fspec = cells.load("ecl_fill").BENCH

    def fill(ivee, ivbias):
        b = bench(cell="ecl_fill", npns=(), spec=fspec)
        b.sim = lambda tag, stim, vecs, tran, extra="", vee=None: (
            {"time": [0.0, 1e-12], "i(vvee)": [0.0, ivee], "i(vvbias)": [0.0, ivbias]}, None)
        bench_dc.open_rails(b)
        return b.r["figures"]["i_vee_mA"], b.r["checks"]["fill_open"]["ok"]
    case("filler: 3 nA from VBIAS beside 0.2 nA from VEE", fill(0.2e-9, -3e-9), (3e-6, False))
    case("filler: 3 nA from VEE beside 0.2 nA from VBIAS", fill(-3e-9, 0.2e-9), (3e-6, False))

    # --- a decap: C's spread over the sweep
    cspec = dict(cells.load("ecl_decap").BENCH)

    def decap(cs_fF):
        b = bench(cell="ecl_decap", npns=(), spec=cspec)
        import math
        fr = [1e6 * (k + 1) for k in range(len(cs_fF))]
        bench_dc.drawn_cap = lambda b_: 100e-15
        b.sim = lambda tag, stim, vecs, tran, extra="", vee=None: (
            {"frequency": fr, "ci": [2 * math.pi * f * c * 1e-15 for f, c in zip(fr, cs_fF)]}, None)
        bench_dc.decap(b)
        m = re.search(r"\((\S+) over", b.r["checks"]["decap_value"]["detail"])
        return b.r["figures"]["decap_fF"], b.r["figures"]["decap_spread"], m.group(1) if m else None
    case("decap spread, the extremes first", decap([90.0, 110.0, 100.0, 99.0, 101.0]), (100.0, 0.2, "90.0..110.0"))
    case("decap spread, the extremes last", decap([101.0, 99.0, 100.0, 110.0, 90.0]), (100.0, 0.2, "90.0..110.0"))

    # --- the input buffer: the input swing from A's extremes, the output mid level and swing from Y's
    buf = "ecl_databuf"   # the data input buffer, whose bench is the buffer bench
    bspec = cells.load(buf).BENCH if cells.load(buf).BENCH.get("kind") == "buffer" else None

    def buffer(a_levels, y_levels):
        b = bench(cell=buf, spec=bspec)
        n = len(a_levels)
        T = 1.0 / L.F_LOGIC
        ts = [T * (1 + k / (n - 1)) + (1e-15 if k == 0 else 0.0) for k in range(n)]
        w = {"time": ts, "v(A)": a_levels, "v(AN)": [0.0] * n, "v(Y)": y_levels, "v(YN)": [0.0] * n,
             "i(vvee)": [-5e-3] * n, "v(c)": [1.0] * n, "v(e)": [0.0] * n}
        b.sim = lambda tag, stim, vecs, tran, extra="", vee=None: (w, None)
        bench_buffer.buffer_vs_model = lambda b_, w_, ev, T_, n_: (w_["time"], [], [])
        bench_buffer.buffer(b)
        f = b.r["figures"]
        return f["in_swing_mV"], f["out_mid_V"], f["swing_diff_mVpp"]
    if bspec is not None:
        a = [-0.05, -0.2, 0.0, -0.3, -0.4, -0.1]
        y = [-1.0, -0.9, -1.1, -0.85, -1.15, -1.05]
        case("buffer levels, the extremes first", buffer(a[2:] + a[:2], y[3:] + y[:3]), (400, -1.0, 600))
        case("buffer levels, the extremes last", buffer(a[::-1], y[::-1]), (400, -1.0, 600))
    else:
        out.append(("%s's bench is a buffer bench" % buf, True, False, cells.load(buf).BENCH))

    # --- the output driver: the differential peak-to-peak, Y's highest and lowest level
    def driver(y_levels):
        rec = cells.load("ecl_outbuf")
        b = bench(cell="ecl_outbuf", spec=rec.BENCH)
        b.recipe = rec
        n = len(y_levels)
        T = 1.0 / L.F_LOGIC
        ts = [T * (1 + k / (n - 1)) + (1e-15 if k == 0 else 0.0) for k in range(n)]
        w = {"time": ts, "v(Y)": y_levels, "v(YN)": [-0.2] * n, "i(vvee)": [-8e-3 * rec.DRIVE] * n,
             "v(c)": [1.0] * n, "v(e)": [0.0] * n}
        b.sim = lambda tag, stim, vecs, tran, extra="", vee=None: (w, None)
        bench_buffer.buffer_vs_model = lambda b_, w_, ev, T_, n_: (w_["time"], [], [])
        bench_buffer.driver(b)
        f = b.r["figures"]
        return f["peak_diff_mVpp"], f["out_hi_V"], f["out_lo_V"]
    yd = [-0.02, -0.4, -0.05, -0.35, -0.01, -0.38]
    case("driver levels, the extremes first", driver(yd[4:] + yd[:4]), (390, -0.01, -0.4))
    case("driver levels, the extremes last", driver(yd[::-1][2:] + yd[::-1][:2]), (390, -0.01, -0.4))

    # --- clocked logic: the model's start phase with the fewest mismatches, the output's swing
    # from its greatest and least samples, the delay from the latest input crossing before it
    import bench_logic
    lspec = cells.load("ecl_div4").BENCH
    T = 1.0 / L.F_LOGIC
    lps = 1e-12

    from synthetic import pwl

    def logic(good, q_levels):
        """ecl_div4's logic bench (its start phase free) on a Q that moves 20 ps after each CK
        rise to the next of q_levels; the model (run_icarus stubbed) matches the circuit only
        when started with `good` extra CK pulses, and misses 3 samples per pulse away from it."""
        b = bench(cell="ecl_div4", spec=lspec)
        n = L.N_LOGIC
        ts = [k * 1e-12 for k in range(int(round(n * T / 1e-12)) + 1)]
        ck = [(0.0, -0.2)]
        for i in range(n):
            ck += [(i * T + T / 2 - 2 * lps, -0.2), (i * T + T / 2 + 2 * lps, 0.2),
                   ((i + 1) * T - 2 * lps, 0.2), ((i + 1) * T + 2 * lps, -0.2)]
        qp = [(0.0, q_levels[0])]
        for i in range(n):
            qp += [(i * T + T / 2 + 18 * lps, q_levels[i % len(q_levels)]),
                   (i * T + T / 2 + 22 * lps, q_levels[(i + 1) % len(q_levels)])]
        w = {"time": ts, "v(CK)": pwl(ck, ts), "v(CKN)": [0.0] * len(ts), "v(Q)": pwl(qp, ts),
             "v(QN)": [0.0] * len(ts), "i(vvee)": [-5e-3] * len(ts), "v(c)": [1.0] * len(ts), "v(e)": [0.0] * len(ts)}
        b.sim = lambda tag, stim, vecs, tran, extra="", vee=None: (w, None)

        def icarus(cell, rundir, ins, ev, samples, outs, init=None):
            ph = sum(1 for x, p, v in ev if p == "CK" and v == 1 and x < 1e-14)
            got = ["1" if bench_core.interp(ts, w["v(Q)"], x) > 0 else "0" for x in samples]
            miss = set(range(2 * L.SKIP_CYC, 2 * L.SKIP_CYC + 3 * abs(ph - good)))
            return [[("0" if g == "1" else "1") if i in miss else g] for i, g in enumerate(got)]
        bench_logic.run_icarus = icarus
        ok = bench_logic.logic_bench(b)
        f = b.r["figures"]
        return ok, f.get("start_phase_ck_pulses"), f.get("swing_diff_mVpp"), f.get("t_in_to_q_ps")
    lv = [0.25, -0.2, 0.2, -0.22, 0.2, -0.2, 0.2, -0.2]
    case("logic bench: the model matches at phase 0 (first); Q's extremes early", logic(0, lv), (True, 0, 470, 20.0))
    case("logic bench: the model matches at phase 3 (last); Q's extremes late", logic(3, lv[::-1]),
         (True, 3, 470, 20.0))

    # --- the divider's lock: the worst period error over the cycles, Q's swing
    DIV = "ecl_div2"

    def div(k0, hi_at, lo_at):
        """ecl_div2 at 80 GHz: Q toggles every input period T (its period 2 T), one falling edge
        (number k0) late by 3 % of 2 T; Q at 0.2 V high and -0.2 V low but for the high
        half-period hi_at at 0.25 V and the low one lo_at at -0.22 V."""
        fin = 80e9
        Tn = 1.0 / fin
        spec = cells.load(DIV).BENCH
        nn = spec["ratio"]
        b = bench(cell=DIV, spec=spec)
        tstop = L.N_DIVRATE * nn // 2 * Tn
        ts = [k * 0.05e-12 for k in range(int(round(tstop / 0.05e-12)) + 1)]
        pts, lvl, k = [(0.0, -0.2)], -0.2, 0
        while (k + 1) * Tn < tstop:
            tc = 0.3 * Tn + k * Tn + (0.03 * nn * Tn if k == k0 else 0.0)
            new = (0.25 if k == hi_at else 0.2) if lvl < 0 else (-0.22 if k == lo_at else -0.2)
            t0 = tc - 2e-12 * lvl / (lvl - new)      # 2 ps ramps through zero at tc whatever the levels
            pts += [(t0, lvl), (t0 + 2e-12, new)]
            lvl, k = new, k + 1
        pts.append((tstop, lvl))
        q = pwl(pts, ts)
        b.sim = lambda tag, stim, vecs, tran, extra="", vee=None: (
            {"time": ts, "v(Q)": q, "v(QN)": [0.0] * len(ts), "v(CK)": [0.0] * len(ts),
             "v(CKN)": [0.0] * len(ts), "i(vvee)": [0.0] * len(ts)}, None)
        ok, detail, _ = bench_logic.div_rate_ok(b, fin, "rate")
        m = re.search(r"period error (\S+)%, .*swing (\d+) mVpp", detail)
        return ok, m.groups() if m else detail
    # the window starts at 40 % of the run (16 input periods of 40): edges 17.. are in it
    case("divider lock: the late edge and Q's extremes early in the window", div(19, 18, 21), (True, ("3.0", "470")))
    case("divider lock: the late edge and Q's extremes late in the window", div(35, 36, 33), (True, ("3.0", "470")))
    return out


PLANTED = [
    ("vce_worst.patch", ["vce_check, the worst npn first", "vce_check, the worst npn last"]),
    ("vce_figure.patch", ["vce_max over the runs, the worse run first", "vce_max over the runs, the worse run last"]),
    ("vce_seen.patch", ["vce_rate kept at its worst run, the worse run first",
                        "vce_rate kept at its worst run, the worse run last"]),
    ("grid_lowest.patch", ["grid_max: every point passes (the top is the last point)",
                           "grid_max: the points above 14 fail", "eye_rate: every rate of the grid passes",
                           "eye_rate: top rate and least eye at it, the lower channel first"]),
    ("eye_height_at_max.patch", ["eye_rate: top rate and least eye at it, the lower channel first",
                                 "eye_rate: top rate and least eye at it, the lower channel last"]),
    ("eye_width_at_max.patch", ["eye_rate: top rate and least eye at it, the lower channel first",
                                "eye_rate: top rate and least eye at it, the lower channel last"]),
    ("demux12_swing_min.patch", ["1:2 DEMUX swing: Q1 350, Q2 300 mVpp", "1:2 DEMUX swing: Q1 300, Q2 350 mVpp"]),
    ("demux12_swing_max.patch", ["1:2 DEMUX swing: Q1 350, Q2 480 mVpp", "1:2 DEMUX swing: Q1 480, Q2 350 mVpp"]),
    ("demux14_swing.patch", ["1:4 DEMUX swing_diff, the least first", "1:4 DEMUX swing_diff, the least last"]),
    ("demux14_phase.patch", ["1:4 DEMUX model matched at start phase 0 (of 0..3)",
                             "1:4 DEMUX model matched at start phase 3 (of 0..3)"]),
    ("logic_phase.patch", ["logic bench: the model matches at phase 0 (first); Q's extremes early",
                           "logic bench: the model matches at phase 3 (last); Q's extremes late"]),
    ("logic_swing.patch", ["logic bench: the model matches at phase 0 (first); Q's extremes early",
                           "logic bench: the model matches at phase 3 (last); Q's extremes late"]),
    ("logic_delay.patch", ["logic bench: the model matches at phase 0 (first); Q's extremes early",
                           "logic bench: the model matches at phase 3 (last); Q's extremes late"]),
    ("div_period_max.patch", ["divider lock: the late edge and Q's extremes early in the window",
                              "divider lock: the late edge and Q's extremes late in the window"]),
    ("div_amp.patch", ["divider lock: the late edge and Q's extremes early in the window",
                       "divider lock: the late edge and Q's extremes late in the window"]),
    ("eye_height_swap.patch", ["eye height and width, the inner levels and the widest crossings first",
                               "eye height and width, the inner levels and the widest crossings last"]),
    ("eye_width_swap.patch", ["eye height and width, the inner levels and the widest crossings first",
                              "eye height and width, the inner levels and the widest crossings last"]),
    ("eye_spread_swap.patch", ["divided clock's edge delay spread, the extremes first",
                               "divided clock's edge delay spread, the extremes last",
                               "lock_ok at a stated spread of 0.14 Tb, the extremes first",
                               "lock_ok at a stated spread of 0.14 Tb, the extremes last"]),
    ("antenna_least.patch", ["antenna: the worse leakage at -0.4 V (last)", "antenna: the worse leakage at 0 V (first)",
                             "antenna: 1.5 nA at -0.4 V beside 0.2 nA", "antenna: 1.5 nA at 0 V beside 0.2 nA"]),
    ("fill_open_least.patch", ["filler: 3 nA from VBIAS beside 0.2 nA from VEE",
                               "filler: 3 nA from VEE beside 0.2 nA from VBIAS"]),
    ("decap_spread_swap.patch", ["decap spread, the extremes first", "decap spread, the extremes last"]),
    ("demux12_peak.patch", ["1:2 DEMUX swing: Q1 350, Q2 400 mVpp", "1:2 DEMUX swing: Q1 400, Q2 350 mVpp"]),
    ("decap_range.patch", ["decap spread, the extremes first", "decap spread, the extremes last"]),
    ("driver_levels.patch", ["driver levels, the extremes first", "driver levels, the extremes last"]),
    ("buffer_levels.patch", ["buffer levels, the extremes first", "buffer levels, the extremes last"]),
]

if __name__ == "__main__":
    limits.run(__file__, cases, PLANTED, EXTREMES)
