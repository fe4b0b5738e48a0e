#!/usr/bin/env python3
"""Liberty characterisation of the ECL cells with ngspice (no open characteriser handles
differential cells, so the harness is ours).

  python3 sim/liberty.py char  --cell ecl_msdff --netlist N.spice --corner typ --out F.json [--bias-netlist B]
  python3 sim/liberty.py write --corner typ --json-dir DIR --lef-dir DIR --out lib/urchin_slices_typ_2p70V_27C.lib
  python3 sim/liberty.py arc   --cell ecl_msdff --netlist N.spice --corner typ --lib F.lib [--bias-netlist B]
  python3 sim/liberty.py names   the library's file stems, one per corner of LIB_CORNERS

Corners (levels.CORNERS: model sections, temperature, VEE): typ as sim/run.py runs it, with
an ideal VBIAS; fast and slow as sim/corners.py runs them, VBIAS from a bias reference
instance (--bias-netlist, the same kind of netlist as the cell's), because an ideal VBIAS
held at its 27 C value would set a tail current no chip sees at -40 or 125 C. Files are
named as the kit names its own: corner, supply, temperature.

Differential pairs: a logical pin (D, CK, A; Q, Y) and its complement (DN, CKN, AN; QN, YN)
are driven and measured as one differential signal. Every time is taken where the
difference crosses zero (Liberty's 50 % thresholds), every transition between 20 % and
80 % of the differential swing. The complement pins appear in the Liberty as pins of
their own: inputs with their capacitance, outputs with the mirrored arcs (QN rises when
Q falls). Each output leg drives the table's load to GND.
"""
import argparse, concurrent.futures as cf, json, os, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import levels as L  # noqa: E402
import corners  # noqa: E402
import cells  # noqa: E402
from bench_core import TOP, crossings, diff_sources, read_netlist, read_wrdata, run_ngspice, save_line  # noqa: E402

LIB_CORNERS = ("typ", "fast", "slow")
SLEWS_PS = [4.0, 6.0, 10.0, 16.0, 25.0]   # input transition, 20..80 % of the differential swing
LOADS_FF = [2.0, 4.0, 10.0, 18.0, 30.0]   # per output leg, to GND
PERIOD = 100e-12                 # clock period of the clocked benches (10 GHz, slow corner included)
BISECT = 6                       # setup/hold bisection steps over [-P/8, P/4]: about 0.6 ps
MID = len(SLEWS_PS) // 2         # the data edge of the clocked benches and the constraints: the tables' middle
assert len(LOADS_FF) // 2 == MID
TEMPLATE = "delay_%dx%d" % (len(SLEWS_PS), len(LOADS_FF))
TSTEP = 0.5e-12
JOBS = int(os.environ.get("CHAR_JOBS", os.cpu_count() or 2))

# Each cell's Liberty recipe (its recipe.py LIBERTY): kind, inputs {pin: complement}, output
# (pin, complement), and per kind: buffer (cm: the inputs' common mode; load50: each output
# 50 ohm to GND, levels.LINE_OHM / the cell's DRIVE), latch (open: the clock edge that opens it), ff (edge: the one that moves Q;
# sample: the one that samples D, a tristage samples on the falling edge and shows it at the
# next rising edge), div (edge; ratio: a divide-by-4's two state bits, which one Liberty ff
# group cannot state, carry the CK->Q arcs and no function), const and supply (no timing;
# their static power is still reported).
CELLS = {r.name: dict(r.LIBERTY, out=tuple(r.LIBERTY["out"]) if r.LIBERTY.get("out") else None, drive=r.DRIVE)
         for r in cells.recipes() if r.LIBERTY}
BIAS = cells.with_role("bias")


def die(msg, code=2):
    print("liberty: " + msg, file=sys.stderr)
    sys.exit(code)


def corner_of(corner):
    """(HBT section, RES section, temperature C, VEE V, VBIAS from the bias reference?) of a corner."""
    hbt, res, _, temp, f, _ = L.CORNERS[corner]
    return hbt, res, temp, round(L.VEE * f, 4), corner in corners.CORNERS


def lib_stem(corner):
    """The library's name as the kit names its own: urchin_slices_fast_2p70V_m40C."""
    _, _, temp, vee, _ = corner_of(corner)
    return "urchin_slices_%s_%sV_%sC" % (corner, ("%.2f" % abs(vee)).replace(".", "p"),
                                           ("%g" % temp).replace("-", "m"))


# ------------------------------------------------------------------ benches --
class Deck:
    """One ngspice run of the cell under test with ideal differential sources."""

    def __init__(self, cell, netlist, corner, rundir, bias=None):
        self.cell, self.netlist, self.corner, self.rundir = cell, os.path.abspath(netlist), corner, rundir
        subs = read_netlist(netlist)
        if cell not in subs:
            die("netlist %s has no .subckt %s" % (netlist, cell))
        self.ports = subs[cell][0]
        self.kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
        self.hbt, self.res, self.temp, self.vee, from_ref = corner_of(corner)
        # the supplies (the bias reference, a tie-off) keep the ideal source at their output, as in sim/corners.py
        self.bias = None
        if from_ref and CELLS[cell]["kind"] != "supply":
            if not bias or not os.path.isfile(bias):
                die("corner %s takes VBIAS from %s: --bias-netlist %s is not a file" % (corner, BIAS, bias))
            self.bias = os.path.abspath(bias)

    def head(self, stim, options=True):
        """The corner (sections, temperature), the supplies, the stimulus and the cell under test."""
        node = {"GND": "0", "VEE": "VEE", "VBIAS": "VBIAS"}
        vbias = corners.biasref_lines(self.bias, self.vee) if self.bias else ["VVBIAS VBIAS 0 %g" % L.VBIAS]
        return [".lib cornerHBT.lib %s" % self.hbt, ".lib cornerRES.lib %s" % self.res, ".include %s" % self.netlist,
                ".temp %g" % self.temp] + ([L.SPICE_OPTIONS] if options else []) + \
            ["VVEE VEE 0 %g" % self.vee] + vbias + stim + \
            ["XDUT %s %s" % (" ".join(node.get(p, p) for p in self.ports), self.cell)]

    def run(self, tag, stim, tstop, load_ff, vecs, tstep=TSTEP, extra=""):
        spec = CELLS[self.cell]
        lines = self.head([stim])
        if spec.get("out"):
            for o in spec["out"]:
                lines.append("CL%s %s 0 %gf" % (o, o, load_ff))
                if spec.get("load50"):
                    lines.append("RL%s %s 0 %g" % (o, o, L.LINE_OHM / spec["drive"]))
        lines += [extra, ".tran %gp %gp" % (tstep * 1e12, tstop * 1e12), ".control", "run",
                  save_line(vecs, "wave.txt"), ".endc", ".end"]
        d = os.path.join(self.rundir, tag)
        _, log, err = run_ngspice("\n".join(lines) + "\n", d, self.kit)
        if err:
            die("%s %s %s: ngspice: %s" % (self.cell, self.corner, tag, err), 1)
        return read_wrdata(os.path.join(d, "wave.txt"))


def ramp(slew_ps):
    """Full ramp time of a PWL edge whose 20..80 % part takes slew_ps."""
    return slew_ps * 1e-12 / 0.6


def diff(w, p, n):
    return [a - b for a, b in zip(w["v(%s)" % p], w["v(%s)" % n])]


def transition(t, y, tc, rising):
    """20..80 % time of the edge of y that crosses zero at tc (levels from around it)."""
    i = min(range(len(t)), key=lambda k: abs(t[k] - tc))
    before = [v for tt, v in zip(t, y) if tc - 40e-12 < tt < tc - 20e-12] or [y[max(i - 1, 0)]]
    after = [v for tt, v in zip(t, y) if tc + 40e-12 < tt < tc + 60e-12] or [y[-1]]
    lo, hi = (sum(before) / len(before), sum(after) / len(after)) if rising else \
        (sum(after) / len(after), sum(before) / len(before))
    a, b = lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)
    ta = [x for x, _ in crossings(t, y, tc - 40e-12, a) if abs(x - tc) < 40e-12]
    tb = [x for x, _ in crossings(t, y, tc - 40e-12, b) if abs(x - tc) < 40e-12]
    if not ta or not tb:
        return None
    return abs(min(tb, key=lambda x: abs(x - tc)) - min(ta, key=lambda x: abs(x - tc)))


def arcs_after(t, y_in, y_out, edge, after, window):
    """(delay, transition, output rising) of each output zero crossing that follows an
    input crossing of the given direction ('rise', 'fall', 'any') within window."""
    ins = [x for x, d in crossings(t, y_in, after) if edge == "any" or d == (edge == "rise")]
    out = []
    for x, d in crossings(t, y_out, after):
        prev = [i for i in ins if i < x and x - i < window]
        if prev:
            out.append((x - prev[-1], transition(t, y_out, x, d == 1), d == 1))
    return out


def events_clock(n, period, start_low=True):
    ev = [(0.0, 0 if start_low else 1)]
    for k in range(n):
        ev += [(k * period + period / 2, 1 if start_low else 0), ((k + 1) * period, 0 if start_low else 1)]
    return ev


def table_point(deck, spec, slew, load, tag):
    """Delay and transition (rise, fall of the true output) at one table point."""
    ins, (q, qn) = spec["ins"], spec["out"]
    tr, P = ramp(slew), PERIOD
    kind = spec["kind"]
    if kind == "buffer":
        ev = [(0.0, 0), (100e-12, 1), (200e-12, 0)]
        stim = diff_sources("A", "AN", ev, spec["cm"], L.SWING_IN, tr, 300e-12)
        w = deck.run(tag, stim, 300e-12, load, ["A", "AN", q, qn])
        res = arcs_after(w["time"], diff(w, "A", "AN"), diff(w, q, qn), "any", 50e-12, 100e-12)
        related = "A"
    elif kind == "latch":
        # transparent: D moves with the latch open (0..2P); clocked: D set while the latch
        # is closed, then it opens (at 3P and at 5P)
        o = 1 if spec["open"] == "rise" else 0
        ck = [(0.0, o), (2 * P, 1 - o), (3 * P, o), (4 * P, 1 - o), (5 * P, o), (6 * P, 1 - o)]
        d = [(0.0, 0), (0.5 * P, 1), (1.3 * P, 0), (2.5 * P, 1), (4.5 * P, 0)]
        tstop = 6.5 * P
        stim = diff_sources("CK", "CKN", ck, L.CK_CM, L.SWING_IN, tr, tstop) + \
            diff_sources("D", "DN", d, L.D_CM, L.SWING_IN, tr, tstop)
        w = deck.run(tag, stim, tstop, load, ["CK", "CKN", "D", "DN", q, qn])
        t, yq = w["time"], diff(w, q, qn)
        res_d = [a for a in arcs_after(t, diff(w, "D", "DN"), yq, "any", 0.2 * P, P / 2) if a[0] > 0]
        res_ck = arcs_after(t, diff(w, "CK", "CKN"), yq, spec["open"], 2.7 * P, P / 2)
        return {"D": summarise(res_d), "CK": summarise(res_ck)}
    else:  # ff, div: Q after the active clock edge
        n = 6 if spec.get("ratio", 2) == 2 else 12
        ck = events_clock(n, P)
        stim = diff_sources("CK", "CKN", ck, L.CK_CM, L.SWING_IN, tr, n * P)
        vecs = ["CK", "CKN", q, qn]
        if "D" in ins:
            d = [(0.0, 0)] + [(k * P + P / 4 + (P / 2 if spec["sample"] == "fall" else 0), 1 if k % 2 == 0 else 0)
                              for k in range(1, n)]
            stim += diff_sources("D", "DN", d, L.D_CM, L.SWING_IN, ramp(SLEWS_PS[MID]), n * P)
            vecs += ["D", "DN"]
        # the divider's start state pinned at its pins, as in its bench (a divide-by-4's inner
        # stage has no pin: it starts where the operating point leaves it)
        ic = ".ic v(%s)=%g v(%s)=%g" % (q, L.D_CM - 0.25, qn, L.D_CM + 0.25) \
            if kind == "div" and spec.get("ratio", 2) == 2 else ""
        w = deck.run(tag, stim, n * P, load, vecs, extra=ic)
        res = arcs_after(w["time"], diff(w, "CK", "CKN"), diff(w, q, qn), spec["edge"], 2 * P, P / 2)
        related = "CK"
    return {related: summarise(res)}


def summarise(arcs):
    """The last rising and falling arc (settled), in ps."""
    r = [a for a in arcs if a[2]]
    f = [a for a in arcs if not a[2]]
    if not r or not f or r[-1][1] is None or f[-1][1] is None:
        return None
    return dict(rise=round(r[-1][0] * 1e12, 2), fall=round(f[-1][0] * 1e12, 2),
                rise_tr=round(r[-1][1] * 1e12, 2), fall_tr=round(f[-1][1] * 1e12, 2))


# ----------------------------------------------------------- setup / hold ---
def captures(deck, spec, kind, d_bit, offset, tag):
    """Does the cell take the new D (d_bit) when D changes at 'offset' before (setup) or
    keep the old one when D changes 'offset' after (hold) its sampling edge?"""
    P, (q, qn) = PERIOD, spec["out"]
    n = 4
    ck = events_clock(n, P)
    # the sampling edge: rising at 2.5 P, or falling at 3 P
    if spec["kind"] == "latch":
        edge = 2.5 * P if spec["open"] == "fall" else 3.0 * P   # the latch closes here
    else:
        edge = 2.5 * P if spec["sample"] == "rise" else 3.0 * P
    old, new = 1 - d_bit, d_bit
    if kind == "setup":
        d = [(0.0, old), (edge - offset, new)]
        want = new
    else:
        d = [(0.0, new), (edge - 0.6 * P, new), (edge + offset, old)]
        want = new
    tr = ramp(SLEWS_PS[MID])
    stim = diff_sources("CK", "CKN", ck, L.CK_CM, L.SWING_IN, tr, n * P) + \
        diff_sources("D", "DN", d, L.D_CM, L.SWING_IN, tr, n * P)
    # read the stored value late, with the latch closed / after Q has moved; the transient
    # stops 20 steps after that (ngspice's steps up to there are the same as in a longer run)
    probe = edge + (0.45 * P if spec["kind"] == "latch" else P * (0.45 if spec["sample"] == "rise" else 0.95))
    w = deck.run(tag, stim, probe + 20 * TSTEP, LOADS_FF[MID], ["CK", "CKN", "D", "DN", q, qn])
    t, y = w["time"], diff(w, q, qn)
    i = min(range(len(t)), key=lambda k: abs(t[k] - probe))
    return (y[i] > 0) == bool(want)


def constraint(deck, spec, kind, d_bit, tag):
    """Smallest setup (or hold) time in ps that still captures, by bisection."""
    lo, hi = -PERIOD / 8, PERIOD / 4   # hi always works, lo must not
    if not captures(deck, spec, kind, d_bit, hi, "%s_hi" % tag):
        die("%s: %s with %g ps does not capture" % (deck.cell, kind, hi * 1e12), 1)
    if captures(deck, spec, kind, d_bit, lo, "%s_lo" % tag):
        return round(lo * 1e12, 2)
    for k in range(BISECT):
        mid = (lo + hi) / 2
        if captures(deck, spec, kind, d_bit, mid, "%s_%d" % (tag, k)):
            hi = mid
        else:
            lo = mid
    return round(hi * 1e12, 2)


# ---------------------------------------------------------- static figures ---
def static(deck, spec, tag):
    """Static supply current (mA) and input pin capacitances (fF, AC at 1 GHz)."""
    ins = spec["ins"]
    lines, cap = [], {}
    for p, n in ins.items():
        cm = L.CK_CM if p == "CK" else spec.get("cm", L.D_CM)
        lines.append("V%s %s 0 DC %g AC 1" % (p, p, cm + L.SWING_IN / 2))
        lines.append("V%s %s 0 DC %g" % (n, n, cm - L.SWING_IN / 2))
    deckt = deck.head(lines, options=False)
    if spec.get("load50"):
        deckt += ["RL%s %s 0 %g" % (o, o, L.LINE_OHM / spec["drive"]) for o in spec["out"]]
    deckt += [".control", "op", "print i(vvee) > op.txt", "print v(vbias) > vbias.txt"]
    for p in ins:
        deckt += ["ac lin 1 1e9 1e9", "print imag(i(v%s)) > ac_%s.txt" % (p.lower(), p)]
    deckt += [".endc", ".end"]
    d = os.path.join(deck.rundir, tag)
    _, log, err = run_ngspice("\n".join(deckt) + "\n", d, deck.kit)
    if err:
        die("%s %s static: ngspice: %s" % (deck.cell, deck.corner, err), 1)

    def value(f):
        for line in open(os.path.join(d, f)):
            if "=" in line:
                return float(line.split("=")[-1])
        die("%s: no value in %s" % (deck.cell, f), 1)

    i_vee, vbias = abs(value("op.txt")), value("vbias.txt")
    for p, n in ins.items():
        c = abs(value("ac_%s.txt" % p)) / (2 * 3.141592653589793 * 1e9) * 1e15
        cap[p] = cap[n] = round(c, 2)
    return round(i_vee * 1e3, 4), cap, round(vbias, 3)


# ------------------------------------------------------------ characterise ---
def characterise(cell, netlist, corner, rundir, bias=None):
    spec = CELLS[cell]
    deck = Deck(cell, netlist, corner, rundir, bias)
    i_ma, caps, vbias = static(deck, spec, "static")
    r = dict(cell=cell, corner=corner, ports=deck.ports, netlist=os.path.relpath(os.path.abspath(netlist), TOP),
             temperature_C=deck.temp, vee_V=deck.vee, vbias_V=vbias, vbias_from_biasref=deck.bias is not None,
             slews_ps=SLEWS_PS, loads_ff=LOADS_FF, i_vee_mA=i_ma, static_power_uW=round(i_ma * abs(deck.vee) * 1e3, 1),
             pin_cap_fF=caps, tables={}, constraints={})
    if spec["kind"] in ("const", "supply"):
        return r
    jobs = {}
    with cf.ThreadPoolExecutor(JOBS) as ex:
        for i, s in enumerate(SLEWS_PS):
            for j, c in enumerate(LOADS_FF):
                jobs[(i, j)] = ex.submit(table_point, deck, spec, s, c, "t_%d_%d" % (i, j))
        cons = {}
        if spec["kind"] in ("latch", "ff"):
            for kind in ("setup", "hold"):
                for bit in (1, 0):
                    cons[(kind, bit)] = ex.submit(constraint, deck, spec, kind, bit, "%s_%d" % (kind, bit))
        points = {k: f.result() for k, f in jobs.items()}
        for (kind, bit), f in cons.items():
            r["constraints"].setdefault(kind, {})["rise" if bit else "fall"] = f.result()
    for rel in points[(0, 0)]:
        tab = {}
        for key in ("rise", "fall", "rise_tr", "fall_tr"):
            rows = []
            for i in range(len(SLEWS_PS)):
                row = []
                for j in range(len(LOADS_FF)):
                    v = points[(i, j)][rel]
                    if v is None:
                        die("%s %s: no %s arc from %s at slew %g ps, load %g fF" %
                            (cell, corner, key, rel, SLEWS_PS[i], LOADS_FF[j]), 1)
                    row.append(v[key])
                rows.append(row)
            tab[key] = rows
        r["tables"][rel] = tab
    return r


# ------------------------------------------------------------------ writer ---
def fmt_row(v):
    return '"%s"' % ", ".join("%.2f" % x for x in v)


def fmt_table(rows, ind):
    body = (", \\\n" + ind + "        ").join(fmt_row(r) for r in rows)
    return ind + "values (" + body + ");\n"


def lef_area(lef_dir, cell):
    path = os.path.join(lef_dir, cell, cell + ".lef")
    try:
        for line in open(path):
            t = line.split()
            if len(t) >= 4 and t[0] == "SIZE":
                return float(t[1]) * float(t[3])
    except OSError as e:
        die("cannot read %s: %s" % (path, e.strerror or e))
    except ValueError:
        die("%s: a SIZE line that does not read" % path)
    die("no SIZE in %s LEF" % cell)


def timing_group(rel, tab, sense, ttype, swap, ind):
    """One timing() group; swap: the complement output (its rise is the true one's fall)."""
    r, f = ("fall", "rise") if swap else ("rise", "fall")
    o = [ind + "timing () {", ind + "  related_pin : \"%s\";" % rel, ind + "  timing_sense : %s;" % sense]
    if ttype:
        o.append(ind + "  timing_type : %s;" % ttype)
    for grp, key in (("cell_rise", r), ("cell_fall", f), ("rise_transition", r + "_tr"), ("fall_transition", f + "_tr")):
        o.append(ind + "  %s (%s) {" % (grp, TEMPLATE))
        o.append(fmt_table(tab[key], ind + "  ").rstrip("\n"))
        o.append(ind + "  }")
    o.append(ind + "}")
    return o


def constraint_group(rel, cons, edge, ind):
    o = []
    for kind in ("setup", "hold"):
        o += [ind + "timing () {", ind + "  related_pin : \"%s\";" % rel,
              ind + "  timing_type : %s_%s;" % (kind, "rising" if edge == "rise" else "falling")]
        for grp, key in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            o += [ind + "  %s (scalar) {" % grp, ind + '    values ("%.2f");' % cons[kind][key], ind + "  }"]
        o.append(ind + "}")
    return o


def pg(ind, supplies):
    o = []
    for name, kind in supplies:
        o += [ind + "pg_pin (%s) {" % name, ind + "  voltage_name : %s;" % name, ind + "  pg_type : %s;" % kind, ind + "}"]
    return o


def cell_text(r, area):
    cell = r["cell"]
    spec = CELLS[cell]
    ind = "    "
    o = ["  cell (%s) {" % cell, "    area : %.4f;" % area,
         "    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */",
         "    cell_leakage_power : %.1f;" % r["static_power_uW"]]
    supplies = [("GND", "primary_power"), ("VEE", "primary_ground")]
    if "VBIAS" in r["ports"]:
        supplies.append(("VBIAS", "internal_power"))
    o += pg(ind, supplies)
    kind = spec["kind"]
    if kind == "latch":
        o += [ind + 'latch (IQ, IQN) {', ind + '  enable : "%s";' % ("CK" if spec["open"] == "rise" else "!CK"),
              ind + '  data_in : "D";', ind + "}"]
    elif kind == "ff":
        clk = "CK" if spec["sample"] == "rise" else "!CK"
        o += [ind + "ff (IQ, IQN) {", ind + '  clocked_on : "%s";' % clk, ind + '  next_state : "D";', ind + "}"]
    elif kind == "div" and spec.get("ratio", 2) == 2:
        o += [ind + "ff (IQ, IQN) {", ind + '  clocked_on : "CK";', ind + '  next_state : "IQN";', ind + "}"]
    for p, n in spec["ins"].items():
        for pin in (p, n):
            o += [ind + "pin (%s) {" % pin, ind + "  direction : input;", ind + "  related_power_pin : GND;",
                  ind + "  related_ground_pin : VEE;", ind + "  capacitance : %.2f;" % r["pin_cap_fF"][pin]]
            if pin == "CK" and kind in ("latch", "ff", "div"):
                o.append(ind + "  clock : true;")
            if pin == "D" and kind in ("latch", "ff"):
                edge = ("rise" if spec["open"] == "fall" else "fall") if kind == "latch" else spec["sample"]
                o += constraint_group("CK", r["constraints"], edge, ind + "  ")
            o.append(ind + "}")
    if spec.get("out"):
        q, qn = spec["out"]
        for pin, swap in ((q, False), (qn, True)):
            func = {"buffer": "A", "latch": "IQ", "ff": "IQ", "div": "IQ", "const": "1"}[kind]
            if swap:
                func = {"buffer": "!A", "const": "0"}.get(kind, "IQN")
            o += [ind + "pin (%s) {" % pin, ind + "  direction : output;", ind + "  related_power_pin : GND;",
                  ind + "  related_ground_pin : VEE;"]
            if spec.get("ratio", 2) == 2:
                o.append(ind + '  function : "%s";' % func)
            for rel, tab in sorted(r["tables"].items()):
                if kind == "buffer":
                    o += timing_group(rel, tab, "negative_unate" if swap else "positive_unate", None, swap, ind + "  ")
                elif rel == "D":
                    o += timing_group(rel, tab, "negative_unate" if swap else "positive_unate", None, swap, ind + "  ")
                else:
                    edge = spec.get("open") if kind == "latch" else spec["edge"]
                    o += timing_group(rel, tab, "non_unate", "rising_edge" if edge == "rise" else "falling_edge",
                                      swap, ind + "  ")
            o.append(ind + "}")
    o.append("  }")
    return o


def library_text(corner, results, lef_dir):
    hbt, res, temp, vee, from_ref = corner_of(corner)
    name = lib_stem(corner)
    for r in results:
        if (r["slews_ps"], r["loads_ff"], r["temperature_C"], r["vee_V"]) != (SLEWS_PS, LOADS_FF, temp, vee):
            die("%s %s: characterised on another grid, temperature or VEE (make liberty)" % (r["cell"], corner))
    # VBIAS: the ideal source, or the bias reference's output as the cells load it
    vb = [r["vbias_V"] for r in results if "VBIAS" in r["ports"] and r["vbias_from_biasref"] == from_ref]
    if not vb or max(vb) - min(vb) > L.VBIAS_TOL:
        die("%s: VBIAS over the cells %s" % (corner, vb))
    vbias = sum(vb) / len(vb)
    src = "VBIAS from %s, %.3f..%.3f V over the cells" % (BIAS, min(vb), max(vb)) if from_ref else "ideal VBIAS"
    o = ["/* urchin-slices: ECL/CML cells for IHP SG13G2, %s corner (%s, %s), %g C, VEE %.2f V, %s." %
         (corner, hbt, res, temp, vee, src),
         "   Characterised by sim/liberty.py with ngspice on the netlists named per cell; written by",
         "   'sim/liberty.py write'. Differential pairs: times at the zero crossing of the",
         "   difference, transitions 20..80 % of the differential swing. */",
         "library (%s) {" % name,
         "  delay_model : table_lookup;", '  time_unit : "1ps";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
         "  capacitive_load_unit (1, ff);", '  leakage_power_unit : "1uW";', '  pulling_resistance_unit : "1kohm";',
         "  nom_process : 1;", "  nom_temperature : %g;" % temp, "  nom_voltage : %.2f;" % abs(vee),
         "  operating_conditions (%s) {" % name, "    process : 1;", "    temperature : %g;" % temp,
         "    voltage : %.2f;" % abs(vee), "    tree_type : balanced_tree;", "  }",
         "  default_operating_conditions : %s;" % name,
         "  voltage_map (GND, 0.0);", "  voltage_map (VEE, %.2f);" % vee, "  voltage_map (VBIAS, %.2f);" % vbias,
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
         "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
         "  slew_derate_from_library : 1.0;",
         "  default_max_transition : %.1f;" % (2 * SLEWS_PS[-1]),
         "  lu_table_template (%s) {" % TEMPLATE, "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;",
         "    index_1 (%s);" % fmt_row(SLEWS_PS), "    index_2 (%s);" % fmt_row(LOADS_FF), "  }"]
    for r in results:
        o += cell_text(r, lef_area(lef_dir, r["cell"]))
    o.append("}")
    return "\n".join(o) + "\n"


def lib_table(lib_path, cell, pin, related, group):
    """(index_1, index_2, rows) of one table of one timing arc in a Liberty file. A file that
    cannot be read, is not whole (empty, its braces unbalanced) or lacks the table stops with
    exit 2: a garbled Liberty is never read as an arc that failed or passed."""
    try:
        text = open(lib_path).read()
    except OSError as e:
        die("cannot read the Liberty %s: %s" % (lib_path, e.strerror or e))
    if not text.strip() or text.count("{") != text.count("}"):
        die("%s: not a whole Liberty (empty, or its braces do not balance)" % lib_path)

    def numbers(t):
        return [float(x) for x in t.replace("\\\n", "").replace('"', "").replace(",", " ").split()]

    try:
        tpl = text.index("lu_table_template (")
        i1 = numbers(text[text.index("index_1 (", tpl) + 9:text.index(");", text.index("index_1 (", tpl))])
        i2 = numbers(text[text.index("index_2 (", tpl) + 9:text.index(");", text.index("index_2 (", tpl))])
        c = text.index("cell (%s)" % cell)
        p = text.index("pin (%s)" % pin, c)
        g = text.index(group + " (", text.index('related_pin : "%s"' % related, p))
        flat = numbers(text[text.index("values (", g) + 8:text.index(");", g)])
    except ValueError as e:   # a part not found (str.index) or a number that does not read
        die("%s: no readable %s table of %s pin %s from %s (%s)" % (lib_path, group, cell, pin, related, e))
    if len(flat) != len(i1) * len(i2) or not i1 or not i2:
        die("%s: %s table of %s has %d values for a %dx%d template" % (lib_path, group, cell, len(flat), len(i1), len(i2)))
    return i1, i2, [flat[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]


def bilinear(i1, i2, rows, x, y):
    """NLDM lookup as an STA tool does it inside the table."""
    def seg(idx, v):
        k = max(0, min(len(idx) - 2, max(j for j in range(len(idx)) if idx[j] <= v) if v >= idx[0] else 0))
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    a, fx = seg(i1, x)
    b, fy = seg(i2, y)
    top = rows[a][b] + fy * (rows[a][b + 1] - rows[a][b])
    bot = rows[a + 1][b] + fy * (rows[a + 1][b + 1] - rows[a + 1][b])
    return top + fx * (bot - top)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cmd", choices=("char", "write", "arc", "names"))
    ap.add_argument("--cell")
    ap.add_argument("--netlist")
    ap.add_argument("--corner")
    ap.add_argument("--bias-netlist", help="fast, slow: the bias reference's netlist that sets VBIAS")
    ap.add_argument("--out")
    ap.add_argument("--json-dir")
    ap.add_argument("--lef-dir")
    ap.add_argument("--cells")
    ap.add_argument("--lib")
    ap.add_argument("--slew", type=float, default=7.0, help="arc: input transition, ps (off the table's grid)")
    ap.add_argument("--load", type=float, default=5.0, help="arc: load per output leg, fF")
    a = ap.parse_args()
    if a.cmd == "names":
        print(" ".join(lib_stem(k) for k in LIB_CORNERS))
        return
    if a.corner not in LIB_CORNERS:
        die("unknown corner %s (known: %s)" % (a.corner, ", ".join(LIB_CORNERS)))
    if a.cmd == "char":
        if a.cell not in CELLS:
            die("no characterisation recipe for cell %s" % a.cell)
        if not a.netlist or not os.path.exists(a.netlist):
            die("netlist %s not found" % a.netlist)
        rundir = os.path.join(os.path.dirname(os.path.abspath(a.out)), "run_%s_%s" % (a.cell, a.corner))
        r = characterise(a.cell, a.netlist, a.corner, rundir, a.bias_netlist)
        tmp = a.out + ".tmp"
        json.dump(r, open(tmp, "w"), indent=1, sort_keys=True)
        os.replace(tmp, a.out)
        print("%s %s: %s" % (a.cell, a.corner, json.dumps({k: r[k] for k in ("i_vee_mA", "constraints")})))
    elif a.cmd == "write":
        results = []
        for cell in (a.cells or " ".join(CELLS)).split():
            f = os.path.join(a.json_dir, "%s_%s.json" % (cell, a.corner))
            if not os.path.exists(f):
                die("no characterisation result %s" % f)
            try:
                results.append(json.load(open(f)))
            except (OSError, ValueError) as e:
                die("cannot read the characterisation result %s: %s" % (f, e))
        try:
            text = library_text(a.corner, results, a.lef_dir)
        except (KeyError, TypeError, ValueError, AttributeError) as e:
            die("a characterisation result in %s lacks or garbles %s (make liberty)" % (a.json_dir, e))
        open(a.out + ".tmp", "w").write(text)
        os.replace(a.out + ".tmp", a.out)
        print("liberty: %s, %d cells" % (a.out, len(results)))
    else:
        # one arc re-simulated off the table's grid, against the Liberty table's lookup there
        spec = CELLS[a.cell]
        deck = Deck(a.cell, a.netlist, a.corner, os.path.join(a.out or "/tmp", "arc_%s_%s" % (a.cell, a.corner)),
                    a.bias_netlist)
        pt = table_point(deck, spec, a.slew, a.load, "arc")
        rel = "CK" if "CK" in pt else "A"
        if pt[rel] is None:
            die("%s %s: no %s arc in the simulation" % (a.cell, a.corner, rel), 1)
        sim = pt[rel]["rise"]
        lib = bilinear(*lib_table(a.lib, a.cell, spec["out"][0], rel, "cell_rise"), a.slew, a.load)
        dev = abs(sim - lib) / abs(lib)
        ok = dev <= 0.10
        print("%s %s: %s->%s cell_rise at %g ps, %g fF: ngspice %.2f ps, Liberty %.2f ps (%.1f %%) %s" %
              (a.cell, a.corner, rel, spec["out"][0], a.slew, a.load, sim, lib, dev * 100, "ok" if ok else "FAIL"))
        sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
