#!/usr/bin/env python3
"""Bench runner for the urchin-slices ECL cells (standard library only).

  python3 sim/run.py --cell ecl_dlatch_lo --netlist build/netlist/ecl_dlatch_lo.spice --corner typ

Fills cells/<cell>/tb_<cell>.sp with the corner, the netlist to simulate (schematic
or extracted), the stimulus and the saved vectors; runs ngspice (and Icarus for the
logic cells); writes build/sim/<cell>_<corner>/result.json and prints one summary
line. Exit 0 = every check passed, 1 = a check failed, 2 = bad input.
"""
import argparse, hashlib, json, math, os, re, subprocess, sys

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import levels as L  # noqa: E402  (supply, levels and limits: one place)
import eye  # noqa: E402  (eye-centre sampling, divided-clock lock)
from eye import crossings, interp  # noqa: E402

# run.py's own corners (levels.CORNERS): model sections only; their decks run at 27 C,
# ngspice's default temperature, with VEE and VBIAS as typed in levels.py
CORNERS = {k: L.CORNERS[k][:3] for k in ("typ", "wcs")}
assert all(L.CORNERS[k][3:5] == (27.0, 1.00) for k in CORNERS), "run.py's corners are 27 C, nominal VEE"


def die(msg, code=2):
    print("run: " + msg, file=sys.stderr)
    sys.exit(code)


# ---------------------------------------------------------------- netlist ----
def read_netlist(path):
    """subckt name -> (ports, [(inst, nodes, ref)]) ; ref = subckt/model name."""
    subs, cur = {}, None
    lines, buf = [], ""
    for raw in open(path):
        s = raw.rstrip("\n")
        if s.startswith("+"):
            buf += " " + s[1:]
            continue
        if buf:
            lines.append(buf)
        buf = s
    if buf:
        lines.append(buf)
    for s in lines:
        t = s.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt":
            cur = t[1]
            subs[cur] = ([p for p in t[2:] if "=" not in p], [])
        elif k == ".ends":
            cur = None
        elif cur and k[0] in "xq":
            toks = [x for x in t[1:] if "=" not in x]
            subs[cur][1].append((t[0], toks[:-1], toks[-1]))
    return subs


def npn_list(subs, top, inst="xdut", conn=None):
    """Flatten to (name, c_node, e_node) with ngspice's hierarchical node names."""
    ports, elems = subs[top]
    conn = conn or {}
    out = []

    def name(n):
        if n in ("0", "gnd", "GND") and n not in conn:
            return "0"
        if n in conn:
            return conn[n]
        return "%s.%s" % (inst, n.lower())

    for iname, nodes, ref in elems:
        if ref.lower() == "npn13g2":
            out.append(("%s.%s" % (inst, iname.lower()), name(nodes[0]), name(nodes[2])))
        elif ref in subs:
            sp = subs[ref][0]
            sub_conn = {p: name(n) for p, n in zip(sp, nodes)}
            out += npn_list(subs, ref, "%s.%s" % (inst, iname.lower()), sub_conn)
    return out


# --------------------------------------------------------------- stimulus ----
def prbs(n, seed=0x5A):
    """Deterministic bit list (7-bit LFSR, x^7+x^6+1)."""
    s, out = seed & 0x7F or 1, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


def pwl(events, hi, lo, tr, tstop):
    """events: [(t, bit)] sorted, first at t=0; ramps of tr centred on each event."""
    pts = [(0.0, hi if events[0][1] else lo)]
    for t, b in events[1:]:
        v0 = pts[-1][1]
        v1 = hi if b else lo
        if v1 == v0:
            continue
        pts.append((t - tr / 2, v0))
        pts.append((t + tr / 2, v1))
    pts.append((tstop, pts[-1][1]))
    return " ".join("%.6gp %.6g" % (t * 1e12, v) for t, v in pts)


def diff_sources(name, nname, events, cm, amp, tr, tstop):
    hi, lo = cm + amp / 2, cm - amp / 2
    inv = [(t, 1 - b) for t, b in events]
    return ("V%s %s 0 PWL(%s)\nV%s %s 0 PWL(%s)\n" %
            (name, name, pwl(events, hi, lo, tr, tstop), nname, nname, pwl(inv, hi, lo, tr, tstop)))


# ------------------------------------------------------------- waveforms ----
def read_wrdata(path):
    """wrdata with wr_singlescale + wr_vecnames: header line, then columns."""
    with open(path) as f:
        head = f.readline().split()
        cols = [[] for _ in head]
        for line in f:
            v = line.split()
            if len(v) != len(head):
                continue
            for i, x in enumerate(v):
                cols[i].append(float(x))
    return {h: c for h, c in zip(head, cols)}


def vcol(w, node):
    if node == "0":
        return None
    key = "v(%s)" % node
    if key not in w:
        key = node
    if key not in w:
        die("vector %s missing from the simulation output" % node, 1)
    return w[key]


# ------------------------------------------------------------------ ngspice ---
def run_ngspice(deck_text, rundir, kit, timeout=600):
    os.makedirs(rundir, exist_ok=True)
    # the kit's .spiceinit, then one thread: ngspice's OpenMP device loop (2 threads by
    # default) gives the same bytes on one, is no faster on these circuits, and its threads
    # spin while they wait: runs side by side (make -j, a 2-core CI machine) then slowed
    # down up to tenfold
    init = open(os.path.join(kit, "libs.tech/ngspice/.spiceinit")).read()
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(init.rstrip("\n") + "\nset num_threads=1\n")
    deck = os.path.join(rundir, "deck.sp")
    with open(deck, "w") as f:
        f.write(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(kit), OMP_WAIT_POLICY="PASSIVE")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, env=env, capture_output=True,
                       text=True, timeout=timeout)
    log = p.stdout + p.stderr
    with open(os.path.join(rundir, "ngspice.log"), "w") as f:
        f.write(log)
    bad = [l for l in log.splitlines() if re.search(r"(?i)^\s*error|fatal|could not find|timestep too small", l)]
    if p.returncode != 0 or bad:
        return None, log, (bad[:1] or ["ngspice exit %d" % p.returncode])[0]
    return log, log, None


def fill(template_path, **kw):
    text = open(template_path).read()
    for k, v in kw.items():
        text = text.replace("{{%s}}" % k, str(v))
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        die("template %s: unfilled %s" % (template_path, ",".join(left)))
    return text


# ---------------------------------------------------------------- verilog ----
def run_icarus(cell, rundir, inputs, events, samples, outputs, init=None):
    """inputs: {'D': 'DN', ...}; events [(t, pin, bit)]; samples [t]; outputs [(Q,QN)]."""
    vdir = os.path.join(TOP, "cells")
    lines = ["`timescale 1fs/1fs", "module tb;"]
    for p, n in inputs.items():
        lines.append("  reg %s = 1'b0; wire %s = ~%s;" % (p, n, p))
    for q, qn in outputs:
        lines.append("  wire %s, %s;" % (q, qn))
    pins = []
    for p, n in inputs.items():
        pins += [".%s(%s)" % (p, p), ".%s(%s)" % (n, n)]
    for q, qn in outputs:
        pins += [".%s(%s)" % (q, q), ".%s(%s)" % (qn, qn)]
    lines.append("  %s dut(%s);" % (cell, ", ".join(pins)))
    allev = sorted([(round(t * 1e15), "E", (p, b)) for t, p, b in events] +
                   [(round(t * 1e15), "S", i) for i, t in enumerate(samples)])
    lines.append("  initial begin")
    now = 0
    for t, kind, arg in allev:
        if t > now:
            lines.append("    #%d;" % (t - now))
            now = t
        if kind == "E":
            lines.append("    %s = 1'b%d;" % arg)
        else:
            fmt = " ".join("%b" for _ in outputs)
            lines.append('    $display("S %d %s", %d, %s);' % (arg, fmt, arg, ", ".join(q for q, _ in outputs)) if False else
                         '    $display("S %%0d %s", %d, %s);' % (fmt, arg, ", ".join(q for q, _ in outputs)))
    lines += ["    $finish;", "  end", "endmodule"]
    os.makedirs(rundir, exist_ok=True)
    tb = os.path.join(rundir, "tb.v")
    open(tb, "w").write("\n".join(lines) + "\n")
    srcs = sorted(os.path.join(vdir, c, c + ".v") for c in os.listdir(vdir)
                  if os.path.exists(os.path.join(vdir, c, c + ".v")))
    vvp = os.path.join(rundir, "tb.vvp")
    p = subprocess.run(["iverilog", "-g2005", "-s", "tb", "-o", vvp, tb] + srcs, capture_output=True, text=True)
    if p.returncode:
        die("iverilog failed: " + (p.stderr.strip().splitlines() or ["?"])[0], 1)
    p = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    res = {}
    for l in p.stdout.splitlines():
        t = l.split()
        if t and t[0] == "S":
            res[int(t[1])] = t[2:]
    return [res.get(i) for i in range(len(samples))]


# ------------------------------------------------------------------ checks ---
def vce_check(w, npns):
    worst, who = -1e9, ""
    for name, c, e in npns:
        vc, ve = vcol(w, c), vcol(w, e)
        n = len(w["time"])
        for i in range(n):
            v = (vc[i] if vc else 0.0) - (ve[i] if ve else 0.0)
            if v > worst:
                worst, who = v, name
    return worst, who


def save_line(vecs, path):
    return ("set wr_singlescale\nset wr_vecnames\noption numdgt=7\nwrdata %s %s\n" %
            (path, " ".join(v[1:] if v.startswith("=") else v if v.startswith("i(") else "v(%s)" % v
                            for v in vecs)))


def expose_tap(path, subs, out):
    """Copy of the netlist with the tap's substrate node added as a last port (SUBN),
    so the bench can force it; works on any netlist holding one ptap1 in ecl_tap."""
    ports, elems = subs["ecl_tap"]
    taps = [n for _, n, r in elems if r.lower() == "ptap1"]
    if len(taps) != 1:
        die("ecl_tap: expected one ptap1, found %d" % len(taps), 1)
    node = [n for n in taps[0] if n != "VEE"]
    if len(node) != 1:
        die("ecl_tap: ptap1 is not between VEE and a substrate node", 1)
    os.makedirs(out, exist_ok=True)
    dst = os.path.join(out, "ecl_tap_exposed.spice")
    txt = open(path).read()
    glob = {g.lower() for l in txt.splitlines() if l.lower().startswith(".global") for g in l.split()[1:]}
    if node[0].lower() in glob:
        # a global substrate (sub!) is not a port: ngspice does not map a subckt pin named
        # after a global node. In this copy only, call the tap's substrate terminal SUBN
        # inside ecl_tap and make that the last port.
        m = re.search(r"(?ms)^\.subckt ecl_tap .*?^\.ends", txt)
        body = re.sub(r"(?<=\s)%s(?=\s)" % re.escape(node[0]), "SUBN", m.group(0))
        txt = txt[:m.start()] + body + txt[m.end():]
        node = ["SUBN"]
    txt = re.sub(r"(?m)^(\.subckt ecl_tap .*)$", lambda m: m.group(1) + " " + node[0], txt, count=1)
    open(dst, "w").write(txt)
    return dst


class Bench:
    def __init__(self, a):
        self.a, self.cell = a, a.cell
        self.kit = os.path.join(a.pdk_root, "ihp-sg13g2")
        self.hbt, self.res, self.cap = CORNERS[a.corner]
        self.out = a.out or os.path.join(TOP, "build", "sim", "%s_%s" % (a.cell, a.corner))
        self.tpl = os.path.join(TOP, "cells", a.cell, "tb_%s.sp" % a.cell)
        self.netlist = os.path.abspath(a.netlist)
        self.subs = read_netlist(a.netlist)
        if a.cell not in self.subs:
            die("netlist %s has no .subckt %s" % (a.netlist, a.cell))
        if a.cell == "ecl_tap":
            self.netlist = expose_tap(a.netlist, self.subs, self.out)
            self.subs = read_netlist(self.netlist)
        # the DUT's ports take the bench's net names (from the template's XDUT line)
        xl = [l.split() for l in open(self.tpl) if l.upper().startswith("XDUT ")]
        if not xl:
            die("template %s has no XDUT line" % self.tpl)
        ports = self.subs[a.cell][0]
        if len(xl[0]) - 2 != len(ports):
            die("netlist .subckt %s has %d pins, the bench expects %d" % (a.cell, len(ports), len(xl[0]) - 2), 1)
        self.npns = npn_list(self.subs, a.cell, conn=dict(zip(ports, [n for n in xl[0][1:-1]])))
        self.vce_seen = {}
        # the netlist's hash: a later reader (tests/sim/t_damage_netlist.py) can tell the
        # result belongs to these bytes
        self.r = dict(cell=a.cell, corner=a.corner, netlist=os.path.relpath(os.path.abspath(a.netlist), TOP),
                      netlist_sha256=hashlib.sha256(open(a.netlist, "rb").read()).hexdigest(),
                      checks={}, figures={})

    def check(self, name, ok, detail=""):
        self.r["checks"][name] = dict(ok=bool(ok), detail=detail)

    def sim(self, tag, stim, vecs, tran, extra="", vee=None):
        d = os.path.join(self.out, tag)
        vecs = list(dict.fromkeys(vecs + [n for _, c, e in self.npns for n in (c, e) if n != "0"]))
        text = fill(self.tpl, HBT=self.hbt, RES=self.res, CAP=self.cap, NETLIST=self.netlist, OPTIONS=L.SPICE_OPTIONS,
                    VEE=L.VEE if vee is None else vee, VBIAS=L.VBIAS, STIM=stim, TRAN=tran, EXTRA=extra,
                    SAVE=save_line(vecs, "wave.txt"))
        ok, log, err = run_ngspice(text, d, self.kit)
        if err:
            return None, err
        return read_wrdata(os.path.join(d, "wave.txt")), None

    def vce(self, w, tag):
        if not self.npns:
            return
        worst, who = vce_check(w, self.npns)
        f = self.r["figures"]
        if worst > f.get("vce_max", -1):
            f["vce_max"], f["vce_dev"] = round(worst, 3), who
        prev = self.vce_seen.get(tag)
        if prev and prev[0] >= worst:     # keep the worst over every run of this tag
            worst, who = prev
        self.vce_seen[tag] = (worst, who)
        self.check("vce_" + tag, worst <= L.VCE_LIMIT,
                   "worst VCE %.3f V at %s (limit %.2f V)" % (worst, who, L.VCE_LIMIT))

    def current(self, w, after):
        t, i = w["time"], w["i(vvee)"]
        sel = [abs(x) for tt, x in zip(t, i) if tt >= after]
        return sum(sel) / max(len(sel), 1)


# ------------------------------------------------------------ logic benches --
LOGIC = {
    # cell: (input pins with complement, outputs, clocked?)
    "ecl_dlatch_lo": ({"D": "DN", "CK": "CKN"}, [("Q", "QN")]),
    "ecl_dlatch_hi": ({"D": "DN", "CK": "CKN"}, [("Q", "QN")]),
    "ecl_msdff": ({"D": "DN", "CK": "CKN"}, [("Q", "QN")]),
    "ecl_tsdff": ({"D": "DN", "CK": "CKN"}, [("Q", "QN")]),
    "ecl_div2": ({"CK": "CKN"}, [("Q", "QN")]),
    "ecl_div4": ({"CK": "CKN"}, [("Q", "QN")]),
}
# Dividers: division ratio (output period in input periods).
DIV_RATIO = {"ecl_div2": 2, "ecl_div4": 4}


def logic_bench(b, rate=None, ncyc=None, tag="func", compare=True):
    """Same events into Icarus and ngspice; outputs sampled late in each clock half."""
    ins, outs = LOGIC[b.cell]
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
    if b.cell == "ecl_div2":   # start state pinned at the pins: Q low (matches the model)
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
        # ecl_div4's inner stage has no pin to pin its start state: it starts where the
        # operating point leaves it (as on silicon), and the model is started in the same
        # phase by 0..3 extra CK pulses at t = 0 (the one that fits is reported; a divider
        # of any other ratio fits none)
        phases = range(DIV_RATIO[b.cell]) if b.cell == "ecl_div4" else [0]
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
        if b.cell == "ecl_div4":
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
    n = DIV_RATIO[b.cell]
    ncyc = L.N_DIVRATE * n // 2
    tstop = ncyc * T
    stim = ("VCK CK 0 SIN(%g %g %g)\nVCKN CKN 0 SIN(%g %g %g)\n" %
            (L.CK_CM, L.SWING_IN / 2, fin, L.CK_CM, -L.SWING_IN / 2, fin))
    ic = ".ic v(Q)=%g v(QN)=%g\n" % (L.D_CM - 0.25, L.D_CM + 0.25) if n == 2 else ""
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


def grid_max(grid, ok_at):
    """A lab's sweep: every grid point from the lowest up is tried, in order; the maximum
    is the highest point below which (and at which) every point passed. The sweep stops at
    the first failure (points above it cannot raise the maximum). Returns (max or None,
    {point: verdict})."""
    seen, best = {}, None
    for g in grid:
        seen[g] = bool(ok_at(g))
        if not seen[g]:
            break
        best = g
    return best, seen


def frange(lo, hi, step):
    n = int(round((hi - lo) / step))
    return [round(lo + i * step, 6) for i in range(n + 1)]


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
PAT = [0, 0, 1, 1, 1, 0]   # the paper's input 00111000111000...


def demux_run(b, rate, tag, compare, load50=True, shift=None):
    """One DEMUX transient. The divider's start phase is whatever the operating point
    gives (as on silicon); the alignment is found from the divided clock: CH1 (MS_DFF)
    takes the bits at the CKD rising edges, so the pattern is started such that those
    are its even bits (the paper's CH1 = 011...). shift=None: find it (two passes)."""
    Tb = 1.0 / rate
    nbits = L.N_DEMUX_BITS
    tstop = nbits * Tb
    tr = Tb * L.TR_FRAC
    sh = shift or 0
    bits = [PAT[(i + sh) % 6] for i in range(nbits)]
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
    # CH1 = bit at the CKD rising edge, CH2 = the bit before it (TS_DFF, falling edge)
    want = [(0, 0), (1, 0), (1, 1)]
    align = None
    for a in range(3):
        if all(p == want[(i + a) % 3] for i, p in enumerate(pairs)):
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


def clock_events(nbits, Tb):
    """Full-rate clock: rising edges at k*Tb + Tb/2 (mid-bit); data changes at k*Tb."""
    ev = [(0.0, 0)]
    for k in range(nbits):
        ev += [(k * Tb + Tb / 2, 1), ((k + 1) * Tb, 0)]
    return [e for e in ev if e[0] < nbits * Tb]


# Channel order of each DEMUX: the input bit position of each channel within one output
# word (CH1 of ecl_demux12 takes the bit at the divided clock's rising edge, CH2 the bit
# before it). A channel swap or a polarity flip breaks the match below.
EYE_ORDER = {"ecl_demux12": {"Q1": 1, "Q2": 0}, "ecl_demux14": {"Q1": 0, "Q2": 1, "Q3": 2, "Q4": 3}}
EYE_CLOCK = {"ecl_demux12": ("CKD", "CKDN", 2), "ecl_demux14": ("CKD", "CKDN", 4)}


def eye_run(b, rate, tag, seed=0x5A, pattern=None, phase=0.0):
    """One PRBS7 run (or `pattern` repeated) at `rate`, measured as a lab does (sim/eye.py): the divided clock's
    lock, then each channel sampled at its own eye centre, eye height and width, and the
    decoded bits matched against the input at the channel's own latency. Also the
    fixed-phase decode (1.5 Tb after the CK edge that each divided-clock edge follows)."""
    order = EYE_ORDER[b.cell]
    chans = sorted(order)
    n = len(chans)
    ck, ckn, ratio = EYE_CLOCK[b.cell]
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
    # the channels' positions within one word: as stated in EYE_ORDER (exactly, not modulo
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
    grid = L.DEMUX_GRID[b.cell]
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
    if b.cell == "ecl_demux12":   # the fixed phase is the 1:2 bench's former rule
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


def settled_swing(t, d, at):
    """Differential swing from the settled levels: mean of the high samples minus mean
    of the low samples of d taken at the times 'at' (edge overshoot not counted)."""
    v = [interp(t, d, x) for x in at]
    hi, lo = [x for x in v if x > 0], [x for x in v if x <= 0]
    if not hi or not lo:
        return 0
    return round((sum(hi) / len(hi) - sum(lo) / len(lo)) * 1e3)


def swing_ok(sw):
    return L.SWING_50_MV[0] <= sw <= L.SWING_50_MV[1]


def demux_bench(b):
    # one loaded run: pattern, model comparison, swing across 2 x 50 ohm, current, VCE
    ok, info, w = demux_run(b, L.RATE_DEMUX, "func", True)
    if ok is None:
        b.check("demux_sim", False, info)
        return False
    b.check("demux_10G_pattern", ok, "CH1 %s CH2 %s (want 011.. / 010..) with each output 50 ohm to GND, "
            "pair phase %s, divider edge parity %s" % (info["ch1"], info["ch2"], info["align"], info.get("ckd_edge_parity")))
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
    if not b.a.no_rate:
        eye_rate(b)
    return ok


PAT14 = [1, 1, 0, 0, 0, 1]   # the issue's serial input 110001110001...
WANT14 = {"Q1": "100", "Q2": "110", "Q3": "010", "Q4": "011"}


def words(info, q):
    """Channel q's eye-centre bits indexed by output word: word k starts at the k-th
    rising edge of the word clock after settling (all four channels move at that edge)."""
    samples, bits, _ = info["_raw"][q]
    r0, ui = info["_rises"][0], info["_ui"]
    return {int(math.floor((x - r0) / ui)): v for x, v in zip(samples, bits)}


def demux14_bench(b):
    f = b.r["figures"]
    chans = sorted(EYE_ORDER[b.cell])
    # (1) the paper's kind of pattern: 110001... -> CH1 100.., CH2 110.., CH3 010.., CH4 011..
    # The dividers start where the operating point leaves them (as on silicon): the word
    # boundary falls on an even or odd pattern bit. Started one bit later when the first
    # run shows the channels one position off (the alignment is reported). Two starts are
    # all there are: channel j of word k holds pattern bit (4k + boundary + j + shift) mod 6,
    # and 4k mod 6 runs through 0, 4, 2, which the stated outputs' common rotation already
    # covers, so only the parity of boundary + shift tells one start from another.
    for sh in range(2):
        ok, info, w = eye_run(b, L.RATE_DEMUX, "pattern_%d" % sh, pattern=PAT14[sh:] + PAT14[:sh])
        if ok is None:
            b.check("demux_sim", False, info.get("why"))
            return False
        got, align = {}, None
        if all(q in info["_raw"] for q in chans) and info["_rises"]:
            wd = {q: words(info, q) for q in chans}
            ks = sorted(set.intersection(*(set(x) for x in wd.values())))
            got = {q: "".join(str(wd[q][k]) for k in ks) for q in chans}
            for a in range(3):
                if ks and all(all(int(got[q][i]) == int(WANT14[q][(i + a) % 3]) for i in range(len(ks)))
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
             " ".join("%s %s.." % (q, WANT14[q]) for q in chans), info.get("lock")))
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
            (info.get("word_position"), EYE_ORDER[b.cell], "; " + info["why"] if info.get("why") else ""))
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
    if not b.a.no_rate:
        eye_rate(b, {L.RATE_DEMUX / 1e9: (ok, info)})
    return ok


def load_50(pins):
    """Each pin 50 ohm to GND (the bench's 2 x 50 ohm load)."""
    return "".join("RLOAD%s %s 0 50\n" % (q, q) for q in pins)


# --------------------------------------------------------- buffers and bias --
def outbuf_bench(b):
    """50 ohm driver: collector-level input (0 / -0.4 V), each output 50 ohm to GND;
    polarity vs the model, swing across the load, current, VCE."""
    T = 1.0 / L.F_LOGIC
    n = 12
    bits = prbs(n, 0x33)
    ev = [(0.0, bits[0])] + [(k * T, bits[k]) for k in range(1, n)]
    stim = diff_sources("A", "AN", ev, L.D_CM, L.SWING_IN, T * L.TR_FRAC, n * T) + load_50(("Y", "YN"))
    w, err = b.sim("func", stim, ["A", "AN", "Y", "YN", "i(vvee)"], ".tran %gp %gp" % (L.TSTEP_PS, n * T * 1e12))
    if err:
        b.check("sim", False, err)
        return False
    t, samples, bad = buffer_vs_model(b, w, ev, T, n)
    d = [a - c for a, c in zip(w["v(Y)"], w["v(YN)"])]
    sw = settled_swing(t, d, samples[1:])
    dd = [x for tt, x in zip(t, d) if tt > T]
    f = b.r["figures"]
    f["swing_diff_mVpp"] = sw
    f["peak_diff_mVpp"] = round((max(dd) - min(dd)) * 1e3)
    f["out_hi_V"] = round(max(w["v(Y)"][i] for i in range(len(t)) if t[i] > T), 3)
    f["out_lo_V"] = round(min(w["v(Y)"][i] for i in range(len(t)) if t[i] > T), 3)
    b.check("swing_2x50", swing_ok(sw), "%d mVpp differential across 2x50 ohm (stated %d..%d)" %
            (sw, L.SWING_50_MV[0], L.SWING_50_MV[1]))
    i = b.current(w, T)
    f["i_vee_mA"] = round(i * 1e3, 2)
    b.check("current", abs(i * 1e3 - L.OUTBUF_MA) <= L.OUTBUF_TOL * L.OUTBUF_MA,
            "I(VEE) %.2f mA (stated %.1f mA +- %d%%)" % (i * 1e3, L.OUTBUF_MA, L.OUTBUF_TOL * 100))
    b.vce(w, "func")
    return not bad



def buffer_vs_model(b, w, ev, T, n):
    """Sample Y-YN once per bit (80 % into the bit) and compare with the Verilog model."""
    t = w["time"]
    samples = [k * T + 0.8 * T for k in range(n)]
    got = [["1" if interp(t, w["v(Y)"], s) > interp(t, w["v(YN)"], s) else "0"] for s in samples]
    ref = run_icarus(b.cell, os.path.join(b.out, "func"), {"A": "AN"}, [(x, "A", v) for x, v in ev],
                     samples, [("Y", "YN")])
    bad = [i for i in range(len(samples)) if ref[i] != got[i]]
    b.check("vs_verilog", not bad, "%d samples, %d mismatches" % (len(samples), len(bad)))
    return t, samples, bad


def buf_bench(b):
    """Buffer: 800 mVpp differential into A/AN, Y/YN levels and polarity vs the model."""
    T = 1.0 / L.F_LOGIC
    n = 12
    bits = prbs(n, 0x33)
    ev = [(0.0, bits[0])] + [(k * T, bits[k]) for k in range(1, n)]
    # the inputs arrive from a 50 ohm source (open-circuit 0 / -0.8 V) into the cell's
    # 50 ohm terminations to GND: 0 / -0.4 V at the pins only if the termination is there
    stim = diff_sources("AS", "ANS", ev, 2 * L.IN_CM, 2 * L.SWING_IN, T * L.TR_FRAC, n * T)
    stim += "RSA AS A 50\nRSAN ANS AN 50\n"
    w, err = b.sim("func", stim, ["A", "AN", "Y", "YN", "i(vvee)"], ".tran %gp %gp" % (L.TSTEP_PS, n * T * 1e12))
    if err:
        b.check("sim", False, err)
        return False
    t, samples, bad = buffer_vs_model(b, w, ev, T, n)
    ahi = max(w["v(A)"][i] for i in range(len(t)) if t[i] > T)
    alo = min(w["v(A)"][i] for i in range(len(t)) if t[i] > T)
    b.r["figures"]["in_swing_mV"] = round((ahi - alo) * 1e3)
    b.check("termination", abs((ahi - alo) - L.SWING_IN) < L.TERM_TOL,
            "A swing %.0f mV from a 50 ohm source (want %.0f +- %.0f: 50 ohm termination)" %
            ((ahi - alo) * 1e3, L.SWING_IN * 1e3, L.TERM_TOL * 1e3))
    hi = max(w["v(Y)"][i] for i in range(len(t)) if t[i] > T)
    lo = min(w["v(Y)"][i] for i in range(len(t)) if t[i] > T)
    mid = (hi + lo) / 2
    want = L.CK_CM if b.cell == "ecl_clkbuf" else L.D_CM
    b.r["figures"]["out_mid_V"] = round(mid, 3)
    b.r["figures"]["swing_diff_mVpp"] = round(2 * (hi - lo) * 1e3)
    b.check("out_level", abs(mid - want) < L.LEVEL_TOL, "Y mid level %.3f V (want %.3f +- %.2f)" % (mid, want, L.LEVEL_TOL))
    b.r["figures"]["i_vee_mA"] = round(b.current(w, T) * 1e3, 2)
    b.vce(w, "func")
    return not bad


def si(text):
    """'1.5m' -> 1.5e-3, '12u' -> 1.2e-05, '1.2e-05' -> 1.2e-05."""
    m = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkgt])?", text.strip().lower())
    if not m:
        die("not a number: %r" % text, 1)
    return float(m.group(1)) * {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
                                 "meg": 1e6, "g": 1e9, "t": 1e12}[m.group(2)]


def drawn_cap(b):
    """Capacitance of ecl_decap's cap_cmim as the cell draws it: w and l from the schematic
    source (sim/schgen.py, which the generator lays out and LVS holds the layout to), the
    kit's area and perimeter specs from its PCell tech file. The netlist under test is
    simulated, never read for this figure, so a netlist with a wrong cap fails."""
    import schgen  # noqa: E402  (sizes: one place)
    tech = json.load(open(os.path.join(b.kit, "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")))
    tp = tech["techParams"]
    ca, cp = si(tp["cmim_caspec"]), si(tp["cmim_cpspec"])
    w, l = schgen.DECAP_W, schgen.DECAP_L
    return ca * w * l + cp * 2 * (w + l)


def dc_bench(b):
    """Companion and bias cells: one stated DC (or AC) test each."""
    c, f = b.cell, b.r["figures"]
    if c == "ecl_biasref":
        # what the reference is for: the current of a replica latch tail on VBIAS (the bench's
        # XQREP), at this corner's VEE and temperature, unloaded and with the base current of a
        # block's tails drawn from VBIAS; then a start-up from VEE ramped up from 0 V
        lo, hi = L.TAIL_MA * (1 - L.TAIL_TOL), L.TAIL_MA * (1 + L.TAIL_TOL)
        vecs = ["VBIAS", "i(virep)", "i(vvee)"]
        w, err = b.sim("dc", "", vecs, ".tran 1p 20p")
        wl, errl = b.sim("load", "", vecs, ".tran 1p 20p", extra="ILOAD VBIAS VEE %gu" % L.BIAS_LOAD_UA)
        t1 = L.STARTUP_US * 1e-6
        ws, errs = b.sim("startup", "", vecs, ".tran %gn %gn" % (t1 * 1e9 / 2000, 2 * t1 * 1e9),
                         vee="PWL(0 0 %g %g)" % (t1, L.VEE))
        if err or errl or errs:
            return b.check("sim", False, err or errl or errs)
        i, v = abs(w["i(virep)"][-1]), w["v(VBIAS)"][-1]
        il, vl = abs(wl["i(virep)"][-1]), wl["v(VBIAS)"][-1]
        i_s = abs(ws["i(virep)"][-1])
        f["tail_mA"], f["tail_loaded_mA"], f["tail_startup_mA"] = round(i * 1e3, 3), round(il * 1e3, 3), round(i_s * 1e3, 3)
        f["vbias_V"], f["vbias_vee_V"] = round(v, 4), round(v - L.VEE, 4)
        f["droop_mV"] = round((v - vl) * 1e3, 2)
        f["zout_ohm"] = round((v - vl) / (L.BIAS_LOAD_UA * 1e-6), 1)
        f["i_vee_mA"] = round((abs(w["i(vvee)"][-1]) - i) * 1e3, 2)   # the cell's own, replica's taken off
        b.check("tail_current", lo <= i * 1e3 <= hi, "replica latch tail %.3f mA (VBIAS-VEE %.4f V; stated %.2f mA "
                "+- %d%%)" % (i * 1e3, v - L.VEE, L.TAIL_MA, L.TAIL_TOL * 100))
        b.check("tail_current_loaded", lo <= il * 1e3 <= hi, "%.3f mA with %g uA drawn from VBIAS (droop %.1f mV, "
                "%.0f ohm)" % (il * 1e3, L.BIAS_LOAD_UA, (v - vl) * 1e3, f["zout_ohm"]))
        b.check("startup", lo <= i_s * 1e3 <= hi and abs(i_s - i) <= 0.01 * i,
                "%.3f mA after VEE ramped from 0 V in %g us (steady %.3f mA: within 1 %%)" % (i_s * 1e3, L.STARTUP_US, i * 1e3))
        b.vce(w, "dc")
        b.vce(wl, "load")
        b.vce(ws, "startup")
    elif c == "ecl_tap":
        w, err = b.sim("dc", "", ["i(vsub)"], ".tran 1p 20p", extra="VSUB SUBN 0 %g" % (L.VEE + 0.1))
        if err:
            return b.check("sim", False, err)
        i = abs(w["i(vsub)"][-1])
        r = 0.1 / i if i else float("inf")
        f["tap_ohm"] = round(r, 1)
        b.check("tap_resistance", L.TAP_OHM[0] <= r <= L.TAP_OHM[1],
                "substrate to VEE %.1f ohm with 0.1 V forced (stated %g..%g)" % (r, L.TAP_OHM[0], L.TAP_OHM[1]))
    elif c == "ecl_decap":
        drawn = drawn_cap(b)
        w, err = b.sim("ac", "", ["=ci"], ".ac dec %d %g %g" % L.DECAP_SWEEP)
        if err:
            return b.check("sim", False, err)
        # 1 V AC on VEE: |Im I| = 2 pi f C at every point of the sweep
        freq = w.get("frequency") or w.get("freq") or []
        cs = [abs(i) / (2 * math.pi * fr) for fr, i in zip(freq, w["ci"]) if fr > 0]
        if not cs:
            return b.check("sim", False, "no AC points in the output")
        cval = sorted(cs)[len(cs) // 2]
        f["decap_fF"] = round(cval * 1e15, 1)
        f["decap_drawn_fF"] = round(drawn * 1e15, 1)
        f["decap_spread"] = round((max(cs) - min(cs)) / cval, 4)
        b.check("decap_value", all(abs(x - drawn) <= L.DECAP_TOL * drawn for x in cs),
                "C(GND,VEE) %.1f fF (%.1f..%.1f over %g..%g Hz), drawn cap_cmim %.1f fF (kit Cspec area + "
                "perimeter) +- %d%%" % (cval * 1e15, min(cs) * 1e15, max(cs) * 1e15, L.DECAP_SWEEP[1],
                                        L.DECAP_SWEEP[2], drawn * 1e15, L.DECAP_TOL * 100))
    elif re.fullmatch(r"ecl_fill[0-9]*", c):
        w, err = b.sim("dc", "", ["i(vvee)", "i(vvbias)"], ".tran 1p 20p")
        if err:
            return b.check("sim", False, err)
        i = max(abs(w["i(vvee)"][-1]), abs(w["i(vvbias)"][-1]))
        f["i_vee_mA"] = round(i * 1e3, 6)
        b.check("fill_open", i < 1e-9, "leakage %.3g A between GND, VEE, VBIAS (stated < 1 nA)" % i)
    elif c == "ecl_tiebias":
        w, err = b.sim("dc", "", ["VBIAS"], ".tran 1p 20p")
        if err:
            return b.check("sim", False, err)
        v = w["v(VBIAS)"][-1]
        f["vbias_V"] = round(v, 3)
        b.check("tie_level", abs(v - L.VEE) < L.TIE_TOL, "VBIAS %.3f V with 10 uA drawn out (stated VEE %.2f +- %.2f)" %
                (v, L.VEE, L.TIE_TOL))
    elif c == "ecl_antenna":
        w, err = b.sim("dc", "", ["i(va)"], ".tran 1p 20p")
        if err:
            return b.check("sim", False, err)
        i = w["i(va)"][-1]
        f["leak_A"] = float("%.3g" % i)
        b.check("antenna_reverse", abs(i) < 1e-9, "A at GND (diode reverse %.2f V): %.3g A (stated < 1 nA)" % (-L.VEE, i))
    elif c == "ecl_spare_latch":
        w, err = b.sim("dc", "", ["Q", "QN", "i(vvee)"], ".tran 1p 200p")
        if err:
            return b.check("sim", False, err)
        i = abs(w["i(vvee)"][-1])
        q, qn = w["v(Q)"][-1], w["v(QN)"][-1]
        f["i_vee_mA"] = round(i * 1e3, 2)
        f["swing_diff_mVpp"] = round((q - qn) * 1e3)
        b.check("spare_state", q - qn > L.MIN_INTERNAL_SWING / 2 and abs(q) < 0.05,
                "Q %.3f V, Q-QN %.0f mV (stated Q high at GND, Q-QN > %.0f mV)" %
                (q, (q - qn) * 1e3, L.MIN_INTERNAL_SWING / 2 * 1e3))
        b.check("spare_current", abs(i - L.SPARE_MA * 1e-3) < L.SPARE_TOL * L.SPARE_MA * 1e-3,
                "I(VEE) %.2f mA (stated %.2f mA +- %d%%)" % (i * 1e3, L.SPARE_MA, L.SPARE_TOL * 100))
        b.vce(w, "dc")
    return True


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True, help="SPICE netlist holding .subckt <cell> (schematic or extracted)")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    ap.add_argument("--out", default=None)
    ap.add_argument("--json", default=None, help="also write the result here")
    ap.add_argument("--no-rate", action="store_true",
                    help="DEMUX benches: the 10 Gb/s checks only, no rate sweep (damage tests)")
    a = ap.parse_args()
    if a.corner not in CORNERS:
        die("unknown corner '%s' (known: %s)" % (a.corner, ", ".join(sorted(CORNERS))))
    if not a.pdk_root or not os.path.isfile(os.path.join(a.pdk_root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")):
        die("kit not found: no ihp-sg13g2/libs.tech/ngspice/.spiceinit under PDK_ROOT '%s'" % a.pdk_root)
    if not os.path.isfile(a.netlist):
        die("netlist not found: %s" % a.netlist)
    if not os.path.isfile(os.path.join(TOP, "cells", a.cell, "tb_%s.sp" % a.cell)):
        die("no bench template cells/%s/tb_%s.sp" % (a.cell, a.cell))
    b = Bench(a)
    if a.cell in ("ecl_dlatch_lo", "ecl_dlatch_hi", "ecl_msdff", "ecl_tsdff"):
        logic_bench(b)
    elif a.cell in DIV_RATIO:
        div_bench(b)
    elif a.cell == "ecl_demux12":
        demux_bench(b)
    elif a.cell == "ecl_demux14":
        demux14_bench(b)
    elif a.cell in ("ecl_databuf", "ecl_clkbuf"):
        buf_bench(b)
    elif a.cell == "ecl_outbuf":
        outbuf_bench(b)
    else:
        dc_bench(b)
    checks = b.r["checks"]
    if not checks:
        b.check("ran", False, "no check ran")
    b.r["pass"] = all(c["ok"] for c in checks.values())
    b.r["func_pass"] = all(c["ok"] for k, c in checks.items() if not k.startswith("vce_"))
    os.makedirs(b.out, exist_ok=True)
    for p in [os.path.join(b.out, "result.json")] + ([a.json] if a.json else []):
        with open(p, "w") as f:
            json.dump(b.r, f, indent=1, sort_keys=True)
    fails = ["%s: %s" % (k, c["detail"]) for k, c in sorted(checks.items()) if not c["ok"]]
    print("%s %s %s %s" % (a.cell, a.corner, "PASS" if b.r["pass"] else "FAIL",
                           json.dumps(b.r["figures"], sort_keys=True)))
    for x in fails:
        print("  fail " + x)
    sys.exit(0 if b.r["pass"] else 1)


if __name__ == "__main__":
    main()
