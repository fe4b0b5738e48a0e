#!/usr/bin/env python3
"""One bad channel among good ones (docs/specification.md, Checks: one bad item among good ones): ecl_demux14's four channels,
judged by sim/bench_demux.py (eye_run: each channel decoded at its eye centre, at its stated
position in the word, its eye at least EYE_MIN_MV high; words_bench, the 1:4's checks at
10 Gb/s: the 110001.. words, each channel's swing across 2 x 50 ohm in SWING_50_MV, PRBS7 at
the stated positions) on synthetic waveforms (no simulation: the bench's sim returns them;
the Verilog model's answer is the waveform's own, it is not what is judged here). Word k of
the outputs starts half a bit after the divided clock's k-th rising edge and holds the input
bits of word k - 1, each channel at its position (tests/unit/t_limits_sim.py builds the 1:2's
the same way). For each channel in turn, the others right, just past the limit:
- a wrong bit: one eye-centre bit of the channel flipped: the run fails, the channel alone not
  decoded;
- a wrong word position, each side: the channel one position late (it carries the next
  position's bits) or one early: the run fails, word_position names the channel off by one,
  the others at their stated positions (positions are read against Q1's: when Q1 is the one
  off, the run fails with the three others read off by the opposite step);
- a low eye: 39.9 mV on the channel, 100 mV on the others, fails naming its height; 40.0 mV
  passes;
- the swing window, each side (words_bench): one channel at 339 mVp-p or at 461 among channels
  at 400 fails swing_2x50, naming the values per channel; 340 and 460 pass;
- through words_bench, the PRBS7 check fails for a wrong bit, a wrong position (the 110001..
  words fail too) and a low eye on one channel; its detail names the position, not the bit or
  the eye (written down in docs/signoff.md, not changed here).
The all-good control passes every check."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, TOP, work_dir  # noqa: E402
from synthetic import edge_wave as wave  # noqa: E402
sys.path.insert(0, os.path.join(TOP, "sim"))
import bench_core  # noqa: E402
import bench_demux  # noqa: E402
import cells  # noqa: E402
import eye  # noqa: E402
import levels as L  # noqa: E402

WORK = work_dir(__file__)
check = Checks()
CELL = "ecl_demux14"
SPEC = cells.load(CELL).BENCH
CHANS = sorted(SPEC["order"])
N = len(CHANS)
CK, CKN, RATIO = SPEC["clock"]
assert N == 4 and RATIO == 4, (CHANS, RATIO)
RATE = L.RATE_DEMUX
TB = 1.0 / RATE
DT = 2e-12


def bench(heights=None, pos=None, flip=None):
    """A Bench of ecl_demux14 whose sim returns the outputs for the run's input bits: heights
    {q: V} (0.4 unless given), pos {q: position} (the stated one unless given), flip (q, word):
    that word's bit of q inverted (in the PRBS7 run)."""
    b = object.__new__(bench_core.Bench)
    b.cell, b.npns, b.vce_seen, b.spec, b.out = CELL, [("xdut.q1", "c", "e")], {}, SPEC, WORK
    b.r = {"checks": {}, "figures": {}, "netlist": "synthetic"}
    h = dict({q: 0.4 for q in CHANS}, **(heights or {}))
    p = dict(SPEC["order"], **(pos or {}))
    last = {}

    def sim(tag, stim, vecs, tran, extra="", vee=None):
        settle = max(L.EYE_SETTLE_BITS, 6 * N)
        nbits = settle + N * (L.EYE_BITS + 1)
        if tag.startswith("pattern_"):
            sh = int(tag.split("_")[1])
            pat = SPEC["pattern"]["bits"][sh:] + SPEC["pattern"]["bits"][:sh]
            bits = [pat[i % len(pat)] for i in range(nbits)]
        else:
            bits = bench_core.prbs(nbits, 0x5A)
        ts = [k * DT for k in range(int(round(nbits * TB / DT)) + 1)]
        rises = [(0.75 + RATIO * k) * TB for k in range(nbits // RATIO + 1)]
        w = {"time": ts, "v(%s)" % CK: wave(ts, -0.2, [e for r in rises for e in ((r, 0.2), (r + 2 * TB, -0.2))], 10e-12),
             "v(%s)" % CKN: [0.0] * len(ts), "i(vvee)": [-20e-3] * len(ts), "v(c)": [1.0] * len(ts),
             "v(e)": [0.0] * len(ts)}
        for q in CHANS:
            lv = []
            for k in range(len(rises)):
                j = N * (k - 1) + p[q]
                bit = bits[j] if 0 <= j < nbits else 0
                if flip and flip[0] == q and flip[1] == k and tag == "prbs":
                    bit = 1 - bit
                lv.append(h[q] / 2 if bit else -h[q] / 2)
            edges = [(r + 0.5 * TB, v) for r, v in zip(rises, lv)]
            w["v(%s)" % q] = wave(ts, -h[q] / 2, [e for e in edges if e[0] < ts[-1]], 20e-12)
            w["v(%sN)" % q] = [0.0] * len(ts)
        last["w"] = w
        return w, None
    b.sim = sim

    def run_icarus(cell, d, pairs, ev, samples, outs):
        w = last["w"]
        return [["1" if eye.interp(w["time"], w["v(%s)" % a], x) > eye.interp(w["time"], w["v(%s)" % c], x) else "0"
                 for a, c in outs] for x in samples]
    bench_demux.run_icarus = run_icarus
    return b


def eye_case(**kw):
    ok, info, _ = bench_demux.eye_run(bench(**kw), RATE, "prbs")
    return ok, info


def summary(info):
    return "%s; positions %s; %s" % ({q: (c.get("decoded"), c.get("eye_height_mV")) for q, c in info["channels"].items()},
                                     info.get("word_position"), info.get("why") or info.get("lock"))


# --- the all-good control
ok, info = eye_case()
check.ok("all good: eye_run passes, every channel decoded at its stated position", ok and
         info["word_position"] == SPEC["order"] and all(c["decoded"] for c in info["channels"].values()), summary(info))
b = bench()
ok10, _ = bench_demux.at_10g(b)
bad = {k: v["detail"] for k, v in b.r["checks"].items() if not v["ok"]}
check.ok("all good: words_bench passes every check", bool(ok10) and not bad and
         set(b.r["checks"]) >= {"demux_10G_pattern", "swing_2x50", "demux_10G_prbs7", "demux_vs_verilog"}, bad)

for q in CHANS:
    others = [x for x in CHANS if x != q]
    # a wrong bit: one word of q, past the settling, inverted
    ok, info = eye_case(flip=(q, 12))
    check.ok("%s one bit wrong: eye_run fails, %s alone not decoded" % (q, q),
             not ok and not info["channels"][q]["decoded"] and all(info["channels"][x]["decoded"] for x in others),
             summary(info))
    # a wrong word position, each side
    for d in (1, -1):
        ok, info = eye_case(pos={q: SPEC["order"][q] + d})
        want = dict(SPEC["order"], **{q: SPEC["order"][q] + d})
        if q == CHANS[0]:
            # the positions are read against the first channel's: when it is the one off, the
            # others read off by the opposite step (the verdict fails; the name is the others')
            want = {x: SPEC["order"][x] - (d if x != q else 0) for x in CHANS}
        check.ok("%s one position %s: eye_run fails, word_position names %s at %d" % (q, "late" if d > 0 else "early", q,
                                                                                   SPEC["order"][q] + d),
                 not ok and info.get("word_position") == want and "channel order" in info.get("why", ""), summary(info))
    # a low eye, just past and at the limit
    for mv, want in ((L.EYE_MIN_MV - 0.1, False), (L.EYE_MIN_MV, True)):
        ok, info = eye_case(heights={q: mv / 1e3, **{x: 0.1 for x in others}})
        check.ok("%s eye %.1f mV, the others 100 mV: eye_run %s" % (q, mv, "passes" if want else "fails, naming its height"),
                 ok == want and info["channels"][q]["eye_height_mV"] == mv
                 and all(info["channels"][x]["eye_height_mV"] == 100.0 for x in others), summary(info))

# --- the swing window per channel (words_bench), each side, one channel at a time
lo, hi = L.SWING_50_MV
for q, mv, want in ((CHANS[0], lo - 1, False), (CHANS[0], lo, True), (CHANS[1], hi + 1, False), (CHANS[1], hi, True),
                    (CHANS[2], lo - 1, False), (CHANS[3], hi + 1, False)):
    b = bench(heights={q: mv / 1e3})
    bench_demux.at_10g(b)
    c = b.r["checks"]["swing_2x50"]
    vals = " / ".join(str(mv if x == q else 400) for x in CHANS)
    check.ok("%s swing %d mVpp, the others 400: swing_2x50 %s" % (q, mv, "passes" if want else "fails"),
             c["ok"] == want and c["detail"].startswith(vals + " mVpp") and b.r["figures"]["swing50_%s_mVpp" % q] == mv,
             c["detail"])
    check.ok("%s swing %d mVpp: the pattern and PRBS7 checks pass (the swing alone is judged)" % (q, mv),
             b.r["checks"]["demux_10G_pattern"]["ok"] and b.r["checks"]["demux_10G_prbs7"]["ok"],
             {k: v["detail"] for k, v in b.r["checks"].items() if not v["ok"]})

# --- through words_bench: the PRBS7 check over the four channels, one bad
q = CHANS[2]
for what, kw in (("one bit wrong", dict(flip=(q, 12))), ("one position late", dict(pos={q: SPEC["order"][q] + 1})),
                 ("eye 39.9 mV", dict(heights={q: (L.EYE_MIN_MV - 0.1) / 1e3}))):
    b = bench(**kw)
    bench_demux.at_10g(b)
    c = b.r["checks"]["demux_10G_prbs7"]
    check.ok("words_bench, %s %s: demux_10G_prbs7 fails" % (q, what), not c["ok"], c["detail"])
    # a channel one position late carries other bits in the 110001.. words too
    check.ok("words_bench, %s %s: the pattern check %s" % (q, what, "fails" if "position" in what else "passes"),
             b.r["checks"]["demux_10G_pattern"]["ok"] != ("position" in what), b.r["checks"]["demux_10G_pattern"]["detail"])
    if what == "one position late":
        check.ok("words_bench, %s %s: the detail names %s at %d" % (q, what, q, SPEC["order"][q] + 1),
                 "'%s': %d" % (q, SPEC["order"][q] + 1) in c["detail"], c["detail"])
check.done()
