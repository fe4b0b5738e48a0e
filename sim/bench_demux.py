"""Benches of the DEMUXes (sim/run.py picks them by the recipe's BENCH kind "demux"). Every
run drives the real load (each output 50 ohm to GND). The recipe's BENCH states the channels'
positions within a word (order), the word clock (clock: pins and ratio), the rate grid, and
the pattern check:
  sampled  the periodic pattern of "10Gbps Demultiplexer using SiGe HBT" (section III, Fig. 6), each output sampled 1.5 bit periods after the CK
           edge that each divided-clock edge follows, against the stated (CH1, CH2) pairs;
           the model at the same samples; swing across 2 x 50 ohm, current, VCE
  words    a periodic pattern read at the channels' eye centres word by word against the
           stated channel sequences; PRBS7 on all channels in their order; the model
Then the highest rate at eye centre on the grid (sim/eye.py, as a lab measures it).
"""
import math
import os

import eye
import levels as L
from bench_core import (clock_events, crossings, diff_sources, frange, grid_max, interp, load_50, prbs, run_icarus,
                        settled_swing, swing_ok)


def demux_run(b, rate, tag, compare, load50=True, shift=None):
    """One DEMUX transient. The divider's start phase is whatever the operating point
    gives (as on silicon); the alignment is found from the divided clock: CH1 (MS_DFF)
    takes the bits at the CKD rising edges, so the pattern is started such that those
    are its even bits (CH1 = 011... in "10Gbps Demultiplexer using SiGe HBT", section III, Fig. 6). shift=None: find it (two passes)."""
    Tb = 1.0 / rate
    nbits = L.N_DEMUX_BITS
    tstop = nbits * Tb
    tr = Tb * L.TR_FRAC
    sh = shift or 0
    pat = b.spec["pattern"]["bits"]
    bits = [pat[(i + sh) % len(pat)] for i in range(nbits)]
    # full-rate clock: rising edges at k*Tb + Tb/2 (mid-bit); data changes at k*Tb
    ev_ck = clock_events(nbits, Tb)
    ev_d = [(0.0, bits[0])] + [(k * Tb, bits[k]) for k in range(1, nbits)]
    stim = diff_sources("CK", "CKN", ev_ck, L.CK_CM, L.SWING_IN, tr, tstop)
    stim += diff_sources("D", "DN", ev_d, L.D_CM, L.SWING_IN, tr, tstop)
    # every DEMUX run drives its real load: each output 50 ohm to GND (CML outputs sit
    # near GND, so an AC-style termination to GND is the DC-coupled equivalent)
    stim += load_50(("Q1", "Q1N", "Q2", "Q2N") if load50 else ())
    vecs = ["CK", "CKN", "D", "DN", "CKD", "CKDN", "Q1", "Q1N", "Q2", "Q2N", "i(vvee)"]
    w, err = b.sim(tag, stim, vecs, ".tran %gp %gp" % (Tb * 1e12 / L.DEMUX_STEPS_PER_BIT, tstop * 1e12))
    if err:
        return None, err, None
    t = w["time"]
    ckd = [x - y for x, y in zip(w["v(CKD)"], w["v(CKDN)"])]
    rises = [x for x, d in crossings(t, ckd, 2 * Tb) if d == 1]
    # index of the full-rate rising edge (k*Tb + Tb/2) each CKD rising edge follows,
    # rounded around the edges' mean delay (sim/eye.py)
    locked, ks, why = eye.lock_ok(rises, Tb, Tb / 2, 2)
    if not locked:
        return False, dict(ch1="", ch2="", align=None, why=why), w
    par = ks[0] % 2
    if shift is None and par != 0:
        return demux_run(b, rate, tag, compare, load50, shift=par)
    samples = [(k + 0.5) * Tb + 1.5 * Tb for k in ks]
    samples = [x for x in samples if x < tstop]
    got = []
    for x in samples:
        got.append(["1" if interp(t, w["v(%s)" % q], x) > interp(t, w["v(%sN)" % q], x) else "0" for q in ("Q1", "Q2")])
    skip = L.SKIP_DEMUX
    pairs = [(int(g[0]), int(g[1])) for g in got[skip:]]
    # the stated (CH1, CH2) pairs, one per word, in one of their rotations
    want = [tuple(p) for p in b.spec["pattern"]["want"]]
    align = None
    for a in range(len(want)):
        if all(p == want[(i + a) % len(want)] for i, p in enumerate(pairs)):
            align = a
    info = dict(ch1="".join(str(p[0]) for p in pairs), ch2="".join(str(p[1]) for p in pairs), align=align,
                ckd_edge_parity=par, data_shift_bits=sh, samples=samples[skip:])
    ok = align is not None and len(pairs) >= 6
    if compare:
        ev = [(x, "CK", v) for x, v in ev_ck] + [(x, "D", v) for x, v in ev_d]
        if par:   # the model's divider starts at Q = 0; one extra CK pulse at t = 0
            ev += [(1e-15, "CK", 1), (2e-15, "CK", 0)]
        ref = run_icarus(b.cell, os.path.join(b.out, tag), {"D": "DN", "CK": "CKN"}, ev, samples,
                         [("Q1", "Q1N"), ("Q2", "Q2N")])
        bad = [i for i in range(skip, len(samples)) if ref[i] != got[i]]
        b.check("demux_vs_verilog", not bad, "%d samples compared, %d mismatches" % (len(samples) - skip, len(bad)))
    return ok, info, w


def eye_run(b, rate, tag, seed=0x5A, pattern=None, phase=0.0):
    """One PRBS7 run (or `pattern` repeated) at `rate`, measured as a lab does (sim/eye.py): the divided clock's
    lock, then each channel sampled at its own eye centre, eye height and width, and the
    decoded bits matched against the input at the channel's own latency. Also the
    fixed-phase decode (1.5 Tb after the CK edge that each divided-clock edge follows)."""
    order = b.spec["order"]
    chans = sorted(order)
    n = len(chans)
    ck, ckn, ratio = b.spec["clock"]
    Tb = 1.0 / rate
    ui = n * Tb
    settle = max(L.EYE_SETTLE_BITS, 6 * n)
    nbits = settle + n * (L.EYE_BITS + 1)
    tstop = nbits * Tb
    tr = Tb * L.TR_FRAC
    bits = [pattern[i % len(pattern)] for i in range(nbits)] if pattern else prbs(nbits, seed)
    # phase: the data's delay against the clock, in bit periods (a lab's delay line)
    ev_d = [(0.0, bits[0])] + [((k + phase) * Tb, bits[k]) for k in range(1, nbits)]
    stim = diff_sources("CK", "CKN", clock_events(nbits, Tb), L.CK_CM, L.SWING_IN, tr, tstop)
    stim += diff_sources("D", "DN", ev_d, L.D_CM, L.SWING_IN, tr, tstop)
    stim += load_50([x for q in chans for x in (q, q + "N")])
    vecs = ["CK", "CKN", "D", "DN", ck, ckn] + [x for q in chans for x in (q, q + "N")] + ["i(vvee)"]
    w, err = b.sim(tag, stim, vecs, ".tran %gp %gp" % (Tb * 1e12 / L.DEMUX_STEPS_PER_BIT, tstop * 1e12))
    if err:
        return None, dict(why=err), None
    t = w["time"]
    after = settle * Tb
    info = dict(rate_Gbps=round(rate / 1e9, 3), bits_per_channel=None, channels={}, _raw={})
    ckd = [x - y for x, y in zip(w["v(%s)" % ck], w["v(%s)" % ckn])]
    rises = [x for x, d in crossings(t, ckd, after) if d == 1]
    locked, idx, why = eye.lock_ok(rises, Tb, Tb / 2, ratio)
    info["lock"] = why
    ok = locked
    j0s, fixed_ok = {}, locked
    fixed_at = [(k + 0.5) * Tb + 1.5 * Tb for k in idx]
    fixed_at = [x for x in fixed_at if x < tstop]
    for q in chans:
        d = [a - c for a, c in zip(w["v(%s)" % q], w["v(%sN)" % q])]
        e = eye.channel_eye(t, d, ui, after, tstop)
        if e is None:
            info["channels"][q] = dict(why="does not switch")
            ok = False
            continue
        info["_raw"][q] = (e["samples"], e["bits"], d)
        m = eye.match(e["bits"], bits, n)
        ci = dict(eye_height_mV=round(e["height"] * 1e3, 1), eye_width_ps=round(e["width"] * 1e12, 2),
                  eye_width_UI=round(e["width"] / ui, 3), centre_ps=round(e["centre"] * 1e12, 2),
                  bits=len(e["bits"]), decoded=bool(m))
        if m and rises:
            # the input bit this channel holds in word 0, a word being one period of the
            # divided clock from its first rising edge after settling
            j0s[q] = m[0] - n * int(math.floor((e["samples"][0] - rises[0]) / ui))
        ok = ok and bool(m) and len(e["bits"]) >= L.EYE_BITS and e["height"] * 1e3 >= L.EYE_MIN_MV
        fm = eye.match(eye.fixed_samples(t, d, fixed_at), bits, n) if fixed_at else []
        fixed_ok = fixed_ok and bool(fm) and len(fixed_at) >= L.EYE_BITS
        info["channels"][q] = ci
    info["bits_per_channel"] = min((c.get("bits", 0) for c in info["channels"].values()), default=0)
    # the channels' positions within one word: as the recipe states (order; exactly, not modulo
    # the word: in a 1:2 a swap only shows in which bits share a word)
    if len(j0s) == n:
        ref = chans[0]
        pos = {q: j0s[q] - j0s[ref] + order[ref] for q in chans}
        info["word_position"] = pos
        if any(pos[q] != order[q] for q in chans):
            ok = False
            info["why"] = "channel order %s, stated %s" % (pos, order)
    else:
        ok = False
    info["eye_ok"], info["fixed_phase_ok"] = bool(ok), bool(fixed_ok)
    info["_rises"], info["_ui"] = rises, ui
    return ok, info, w


def eye_rate(b, known=None):
    """The DEMUX's highest rate on the grid (sim/run.py grid_max): at eye centre, and the
    fixed-phase figure from the same runs. known: {rate: (ok, info)} of a PRBS7 run at
    phase 0 already made (not simulated again)."""
    runs = {}

    def ok_at(g):
        if known and g in known and known[g][0]:
            runs[g] = dict(known[g][1], data_phase_Tb=0.0)
            return True
        # the clock-to-data phase is set as on a bench with a delay line: the default
        # (CK rising at mid-bit) first, then the other phases until one passes; a
        # divided clock out of lock is not a matter of phase and is not retried
        for ph in L.EYE_PHASES:
            r, inf, w = eye_run(b, g * 1e9, "eye_%g_%g" % (g, ph), phase=ph)
            if w:
                b.vce(w, "rate")
            inf["data_phase_Tb"] = ph
            runs[g] = inf
            if r or not inf.get("lock", "").startswith("locked"):
                break
        return bool(r)
    grid = tuple(b.spec["grid"])
    rmax, seen = grid_max(frange(*grid), ok_at)
    f = b.r["figures"]
    f["rate_max_eye_Gbps"] = rmax or 0
    f["fmax_GHz"] = rmax or 0
    f["rate_grid_Gbps"] = "%g..%g step %g" % grid
    fail = next((g for g, v in seen.items() if not v), None)
    f["rate_first_fail_Gbps"] = fail
    fx = None
    for g in sorted(runs):
        if not runs[g].get("fixed_phase_ok"):
            break
        fx = g
    if b.spec.get("fixed_phase"):   # the fixed phase is the 1:2 bench's former rule
        f["rate_max_fixed_phase_Gbps"] = fx or 0
    b.r["eye_sweep"] = {"%g" % g: dict(lock=runs[g].get("lock"), channels=runs[g].get("channels"),
                               why=runs[g].get("why"), data_phase_Tb=runs[g].get("data_phase_Tb"))
                        for g in sorted(runs)}
    if rmax:
        ch = runs[rmax]["channels"].values()
        f["eye_height_at_max_mV"] = min(c["eye_height_mV"] for c in ch)
        f["eye_width_at_max_ps"] = min(c["eye_width_ps"] for c in ch)
    b.check("demux_max_rate", rmax is not None,
            "highest rate at eye centre %s Gb/s on the %s Gb/s grid (PRBS7, >= %d bits per channel, eye height "
            ">= %g mV)%s; fixed-phase (1.5 Tb after the CK edge) %s Gb/s" %
            (("%g" % rmax) if rmax else "none", f["rate_grid_Gbps"], L.EYE_BITS, L.EYE_MIN_MV,
             ("; first fail %g: %s" % (fail, runs[fail].get("why") or runs[fail].get("lock"))) if fail else "",
             ("%g" % fx) if fx else "none"))
    return rmax


def sampled_bench(b):
    # one loaded run: pattern, model comparison, swing across 2 x 50 ohm, current, VCE
    ok, info, w = demux_run(b, L.RATE_DEMUX, "func", True)
    if ok is None:
        b.check("demux_sim", False, info)
        return False, None
    want = b.spec["pattern"]["want"]
    b.check("demux_10G_pattern", ok, "CH1 %s CH2 %s (want %s.. / %s..) with each output 50 ohm to GND, "
            "pair phase %s, divider edge parity %s" % (info["ch1"], info["ch2"], "".join(str(p[0]) for p in want),
                                                      "".join(str(p[1]) for p in want), info["align"],
                                                      info.get("ckd_edge_parity")))
    at = info.pop("samples", [])
    b.r["figures"]["alignment"] = info
    after = 6 / L.RATE_DEMUX
    b.r["figures"]["i_vee_mA"] = round(b.current(w, after) * 1e3, 2)
    b.vce(w, "func")
    t = w["time"]
    for q in ("Q1", "Q2"):
        d = [a - c for a, c in zip(w["v(%s)" % q], w["v(%sN)" % q])]
        b.r["figures"]["swing50_%s_mVpp" % q] = settled_swing(t, d, at)
        dd = [x for tt, x in zip(t, d) if tt > after]
        b.r["figures"]["peak50_%s_mVpp" % q] = round((max(dd) - min(dd)) * 1e3)
    sw = min(b.r["figures"]["swing50_Q1_mVpp"], b.r["figures"]["swing50_Q2_mVpp"])
    swx = max(b.r["figures"]["swing50_Q1_mVpp"], b.r["figures"]["swing50_Q2_mVpp"])
    b.r["figures"]["swing_diff_mVpp"] = sw
    # the swing only counts if the outputs carry the right bits under that load
    b.check("swing_2x50", swing_ok(sw) and swing_ok(swx) and ok,
            "%d / %d mVpp differential across 2x50 ohm (stated %d..%d), pattern under load %s" %
            (sw, swx, L.SWING_50_MV[0], L.SWING_50_MV[1], "intact" if ok else "BROKEN"))
    return ok, None


def words(info, q):
    """Channel q's eye-centre bits indexed by output word: word k starts at the k-th
    rising edge of the word clock after settling (all four channels move at that edge)."""
    samples, bits, _ = info["_raw"][q]
    r0, ui = info["_rises"][0], info["_ui"]
    return {int(math.floor((x - r0) / ui)): v for x, v in zip(samples, bits)}


def words_bench(b):
    f = b.r["figures"]
    chans = sorted(b.spec["order"])
    PAT, WANT = b.spec["pattern"]["bits"], b.spec["pattern"]["want"]
    # (1) the kind of pattern of "10Gbps Demultiplexer using SiGe HBT" (section III, Fig. 7): 110001... -> CH1 100.., CH2 110.., CH3 010.., CH4 011..
    # The dividers start where the operating point leaves them (as on silicon): the word
    # boundary falls on an even or odd pattern bit. Started one bit later when the first
    # run shows the channels one position off (the alignment is reported). Two starts are
    # all there are: channel j of word k holds pattern bit (4k + boundary + j + shift) mod 6,
    # and 4k mod 6 runs through 0, 4, 2, which the stated outputs' common rotation already
    # covers, so only the parity of boundary + shift tells one start from another.
    for sh in range(2):
        ok, info, w = eye_run(b, L.RATE_DEMUX, "pattern_%d" % sh, pattern=PAT[sh:] + PAT[:sh])
        if ok is None:
            b.check("demux_sim", False, info.get("why"))
            return False, None
        got, align = {}, None
        if all(q in info["_raw"] for q in chans) and info["_rises"]:
            wd = {q: words(info, q) for q in chans}
            ks = sorted(set.intersection(*(set(x) for x in wd.values())))
            got = {q: "".join(str(wd[q][k]) for k in ks) for q in chans}
            for a in range(3):
                if ks and all(all(int(got[q][i]) == int(WANT[q][(i + a) % 3]) for i in range(len(ks)))
                              for q in chans):
                    align = a
            f["alignment"] = dict(rotation=align, words=len(ks), data_shift_bits=sh,
                                  **{q.replace("Q", "ch"): got[q] for q in chans})
        if align is not None:
            break
    pat_ok = align is not None and len(got.get("Q1", "")) >= L.EYE_BITS
    b.check("demux_10G_pattern", pat_ok,
            "110001.. at 10 Gb/s, eye-centre samples per word: %s (want %s, one common rotation), %s" %
            (" ".join("%s %s" % (q, got.get(q, "-")) for q in chans),
             " ".join("%s %s.." % (q, WANT[q]) for q in chans), info.get("lock")))
    after = L.EYE_SETTLE_BITS / L.RATE_DEMUX
    f["i_vee_mA"] = round(b.current(w, after) * 1e3, 2)
    b.vce(w, "func")
    sws = {}
    for q in chans:
        smp, _, d = info["_raw"].get(q, ([], [], None))
        sws[q] = settled_swing(w["time"], d, smp) if d else 0
        f["swing50_%s_mVpp" % q] = sws[q]
    f["swing_diff_mVpp"] = min(sws.values())
    b.check("swing_2x50", all(swing_ok(v) for v in sws.values()) and pat_ok,
            "%s mVpp differential across 2x50 ohm (stated %d..%d), pattern under load %s" %
            (" / ".join(str(sws[q]) for q in chans), L.SWING_50_MV[0], L.SWING_50_MV[1],
             "intact" if pat_ok else "BROKEN"))
    # (2) PRBS7 on all four channels: a periodic pattern cannot tell a swap or a flip
    ok, info, w = eye_run(b, L.RATE_DEMUX, "prbs")
    b.check("demux_10G_prbs7", bool(ok), "PRBS7 at 10 Gb/s, eye centre, channel positions %s (stated %s)%s" %
            (info.get("word_position"), b.spec["order"], "; " + info["why"] if info.get("why") else ""))
    if w:
        b.vce(w, "func")
        # (3) the Verilog model on the same run, sampled at CH1's eye centres; the model's
        # dividers start at Q = 0, the circuit's where its operating point leaves them:
        # 0..3 extra CK pulses at t = 0 put the model in the same phase
        Tb = 1.0 / L.RATE_DEMUX
        smp = info["_raw"].get("Q1", ([],))[0]
        nb = int(round(w["time"][-1] / Tb))
        bits = prbs(nb)
        ev = [(x, "CK", v) for x, v in clock_events(nb, Tb)] + [(0.0, "D", bits[0])] + \
            [(k * Tb, "D", bits[k]) for k in range(1, nb)]
        cols = [q for q in chans]
        got = [["1" if interp(w["time"], w["v(%s)" % q], x) > interp(w["time"], w["v(%sN)" % q], x) else "0"
                for q in cols] for x in smp]
        best = None
        for ph in range(4):
            extra = [(k * 3e-15 + 1e-15, "CK", 1) for k in range(ph)] + [(k * 3e-15 + 2e-15, "CK", 0) for k in range(ph)]
            ref = run_icarus(b.cell, os.path.join(b.out, "prbs"), {"D": "DN", "CK": "CKN"}, ev + extra, smp,
                             [(q, q + "N") for q in cols])
            bad = [i for i in range(len(smp)) if ref[i] != got[i]]
            if best is None or len(bad) < len(best[1]):
                best = (ph, bad)
        f["model_start_phase_ck_pulses"] = best[0]
        b.check("demux_vs_verilog", smp and not best[1],
                "%d words x 4 channels compared at CH1's eye centres, %d mismatches" % (len(smp), len(best[1])))
    return ok, {L.RATE_DEMUX / 1e9: (ok, info)}


def at_10g(b):
    """The checks at 10 Gb/s alone (the rate of "10Gbps Demultiplexer using SiGe HBT", section III) (no rate sweep): (ok, {rate: (ok, info)} of
    a PRBS7 run already made, or None). tests/sim/t_damage_netlist.py reads a damage to one
    of these checks with this, in a tenth of the time the sweep adds."""
    return {"sampled": sampled_bench, "words": words_bench}[b.spec["pattern"]["check"]](b)


def bench(b):
    """The 10 Gb/s checks, then the top rate on the recipe's grid where the recipe sweeps it
    for this netlist's extraction (cells/<cell>/recipe.py SWEEP)."""
    ok, known = at_10g(b)
    if b.sweeps_rate():
        eye_rate(b, known)
    return ok
