"""What every bench shares (standard library only): the cell's recipe and its bench deck
(cells/<cell>/tb_<cell>.sp, filled with the corner, the netlist under test, the stimulus and
the saved vectors), ngspice, Icarus for the models, waveforms, stimulus, the VCE monitor, and
the grid a rate is read on. The benches by kind are sim/bench_*.py; sim/run.py picks one.
"""
import hashlib, json, math, os, re, subprocess, sys

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cells  # noqa: E402  (the recipes)
import levels as L  # noqa: E402  (supply, levels and limits: one place)
from eye import crossings, interp  # noqa: E402,F401  (the benches take them from here)

# run.py's own corners (levels.CORNERS): model sections only; their decks run at 27 C,
# ngspice's default temperature, with VEE and VBIAS as typed in levels.py
CORNERS = {k: L.CORNERS[k][:3] for k in ("typ", "wcs")}
assert all(L.CORNERS[k][3:5] == (27.0, 1.00) for k in CORNERS), "run.py's corners are 27 C, nominal VEE"


def die(msg, code=2):
    print("run: " + msg, file=sys.stderr)
    sys.exit(code)


# ---------------------------------------------------------------- netlist ----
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
    """wrdata with wr_singlescale + wr_vecnames: header line, then columns. A wave that cannot
    be read, has no header or no row, or a row that is cut short or does not read stops the
    bench (exit 2, naming the line): a garbled wave is never read as a shorter one."""
    try:
        f = open(path)
    except OSError as e:
        die("cannot read the simulation output %s: %s" % (path, e.strerror or e))
    with f:
        head = f.readline().split()
        if not head:
            die("%s: no header line (an empty simulation output)" % path)
        cols = [[] for _ in head]
        for n, line in enumerate(f, 2):
            v = line.split()
            if not v:
                continue
            if len(v) != len(head):
                die("%s:%d: %d columns under a header of %d" % (path, n, len(v), len(head)))
            try:
                for i, x in enumerate(v):
                    cols[i].append(float(x))
            except ValueError:
                die("%s:%d: a value that does not read: %s" % (path, n, line.strip()[:80]))
    if not cols[0]:
        die("%s: a header and no row" % path)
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
def si(text):
    """'1.5m' -> 1.5e-3, '12u' -> 1.2e-05, '1.2e-05' -> 1.2e-05."""
    m = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkgt])?", text.strip().lower())
    if not m:
        die("not a number: %r" % text, 1)
    return float(m.group(1)) * {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
                                 "meg": 1e6, "g": 1e9, "t": 1e12}[m.group(2)]


def step_limit(deck_text):
    """The most time points a deck's transient may take (levels.SPICE_POINTS_PER_TSTEP per
    print step of its .tran, plus levels.SPICE_POINTS_FLOOR), or None for a deck without one
    (an operating point or an AC sweep is bounded by its own iteration limits and points)."""
    m = re.search(r"(?mi)^\.tran\s+(\S+)\s+(\S+)", deck_text)
    if not m:
        return None
    tstep, tstop = si(m.group(1)), si(m.group(2))
    return int(math.ceil(tstop / tstep - 1e-6)) * L.SPICE_POINTS_PER_TSTEP + L.SPICE_POINTS_FLOOR


def with_step_limit(deck_text, limit):
    """The deck with ngspice's own breakpoint 'stop after <limit>' before its first run: a
    transient that reaches its limit-th time point stops there (and fails), even if that
    point is its last; one of limit - 1 points runs to its end."""
    text, n = re.subn(r"(?mi)^(run|tran\b.*)$", lambda m: "stop after %d\n%s" % (limit, m.group(1)), deck_text, count=1)
    if n != 1:
        raise ValueError("a deck with a .tran but no run line in its .control section")
    return text


def run_ngspice(deck_text, rundir, kit, limit=None):
    """Run a deck in rundir: (log, log, None), or (None, log, why) when ngspice failed or
    stopped at its step limit (a count, never a time: step_limit(deck), or limit)."""
    os.makedirs(rundir, exist_ok=True)
    # the kit's .spiceinit, then one thread: ngspice's OpenMP device loop (2 threads by
    # default) gives the same bytes on one, is no faster on these circuits, and its threads
    # spin while they wait: runs side by side (make -j, a 2-core CI machine) then slowed
    # down up to tenfold
    init = open(os.path.join(kit, "libs.tech/ngspice/.spiceinit")).read()
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(init.rstrip("\n") + "\nset num_threads=1\n")
    limit = limit or step_limit(deck_text)
    deck = os.path.join(rundir, "deck.sp")
    with open(deck, "w") as f:
        f.write(with_step_limit(deck_text, limit) if limit else deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(kit), OMP_WAIT_POLICY="PASSIVE")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, env=env, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(rundir, "ngspice.log"), "w") as f:
        f.write(log)
    if limit and re.search(r"condition met: stop\s+after", log):
        return None, log, "ngspice reached its step limit of %d time points (the transient stops there)" % limit
    bad = [l for l in log.splitlines() if re.search(r"(?i)^\s*error|fatal|could not find|timestep too small", l)]
    # A .nodeset is a start hint, not part of the circuit: where the operating point is not
    # found from it (ecl_outbuf with the bias reference at slow_vh), the same deck is run once
    # more from ngspice's own start
    if bad and "operating point could not be simulated" in log and re.search(r"(?m)^\.nodeset", deck_text):
        return run_ngspice(re.sub(r"(?m)^\.nodeset .*$", "* .nodeset dropped: no operating point from it", deck_text),
                           rundir, kit, limit)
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


def expose_tap(cell, path, subs, out):
    """Copy of the netlist with the tap's substrate node added as a last port (SUBN),
    so the bench can force it; works on any netlist holding one ptap1 in the tap cell."""
    ports, elems = subs[cell]
    taps = [n for _, n, r in elems if r.lower() == "ptap1"]
    if len(taps) != 1:
        die("%s: expected one ptap1, found %d" % (cell, len(taps)), 1)
    node = [n for n in taps[0] if n != "VEE"]
    if len(node) != 1:
        die("%s: ptap1 is not between VEE and a substrate node" % cell, 1)
    os.makedirs(out, exist_ok=True)
    dst = os.path.join(out, "%s_exposed.spice" % cell)
    txt = open(path).read()
    glob = {g.lower() for l in txt.splitlines() if l.lower().startswith(".global") for g in l.split()[1:]}
    if node[0].lower() in glob:
        # a global substrate (sub!) is not a port: ngspice does not map a subckt pin named
        # after a global node. In this copy only, call the tap's substrate terminal SUBN
        # inside the cell and make that the last port.
        m = re.search(r"(?ms)^\.subckt %s .*?^\.ends" % re.escape(cell), txt)
        body = re.sub(r"(?<=\s)%s(?=\s)" % re.escape(node[0]), "SUBN", m.group(0))
        txt = txt[:m.start()] + body + txt[m.end():]
        node = ["SUBN"]
    txt = re.sub(r"(?m)^(\.subckt %s .*)$" % re.escape(cell), lambda m: m.group(1) + " " + node[0], txt, count=1)
    open(dst, "w").write(txt)
    return dst


class Bench:
    def __init__(self, a):
        self.a, self.cell = a, a.cell
        self.recipe = cells.load(a.cell)
        self.spec = self.recipe.BENCH
        self.kit = os.path.join(a.pdk_root, "ihp-sg13g2")
        self.hbt, self.res, self.cap = CORNERS[a.corner]
        self.out = a.out or os.path.join(TOP, "build", "sim", "%s_%s" % (a.cell, a.corner))
        self.tpl = self.recipe.deck()
        self.netlist = os.path.abspath(a.netlist)
        self.subs = read_netlist(a.netlist)
        if a.cell not in self.subs:
            die("netlist %s has no .subckt %s" % (a.netlist, a.cell))
        if self.spec["kind"] == "tap":
            self.netlist = expose_tap(a.cell, a.netlist, self.subs, self.out)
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
                      extraction=a.extraction, checks={}, figures={})

    def sweeps_rate(self):
        """Whether the recipe sweeps the rate on this netlist's extraction (its SWEEP; the
        C-only netlists always)."""
        return bool(self.recipe.SWEEP.get(self.a.extraction, True))

    def check(self, name, ok, detail=""):
        self.r["checks"][name] = dict(ok=bool(ok), detail=detail)

    def sim(self, tag, stim, vecs, tran, extra="", vee=None):
        d = os.path.join(self.out, tag)
        vecs = list(dict.fromkeys(vecs + [n for _, c, e in self.npns for n in (c, e) if n != "0"]))
        text = fill(self.tpl, CELL=self.cell, HBT=self.hbt, RES=self.res, CAP=self.cap, NETLIST=self.netlist,
                    OPTIONS=L.SPICE_OPTIONS,
                    VEE=L.VEE if vee is None else vee, VBIAS=L.VBIAS, STIM=stim, TRAN=tran, EXTRA=extra,
                    SAVE=save_line(vecs, "wave.txt"))
        ok, log, err = run_ngspice(text, d, self.kit)
        if err:
            return None, err
        return read_wrdata(os.path.join(d, "wave.txt")), None

    def vce(self, w, tag):
        if not self.npns:
            # a netlist whose npns the reader does not recognise is not a netlist without
            # them: only benches of cells made of npns watch VCE, so the check fails, naming the cell
            self.check("vce_" + tag, False, "%s: no npn13G2 read from %s: the VCE limit cannot be checked"
                       % (self.cell, self.r["netlist"]))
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



# ------------------------------------------------------------- rates, loads --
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


def clock_events(nbits, Tb):
    """Full-rate clock: rising edges at k*Tb + Tb/2 (mid-bit); data changes at k*Tb."""
    ev = [(0.0, 0)]
    for k in range(nbits):
        ev += [(k * Tb + Tb / 2, 1), ((k + 1) * Tb, 0)]
    return [e for e in ev if e[0] < nbits * Tb]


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


def load_50(pins, ohm=L.LINE_OHM):
    """Each pin 50 ohm to GND (the bench's 2 x 50 ohm load; a drive N: N lines, ohm = 50 / N)."""
    return "".join("RLOAD%s %s 0 %g\n" % (q, q, ohm) for q in pins)
