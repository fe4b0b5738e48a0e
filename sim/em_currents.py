#!/usr/bin/env python3
"""Every device terminal's DC current in every state of a cell, for the EM check.

Each terminal's DC current, in every input and stored state of the cell, on its
RC-extracted netlist at one corner: the currents an electromigration check holds each
terminal's metal to.

  python3 sim/em_currents.py --cell C --netlist N.rc.spice --corner typ|slow|...
                             [--bias-netlist build/rc/ecl_biasref/ecl_biasref.rc.spice]
                             --rundir DIR --out currents.json

Probes: in a copy of the netlist (in the rundir), every device line of the cell (XPEX<id>)
gets a 0 V source on each of its terminals but the global substrate (sub!): node N at
position k becomes N__p<id>_<k>, and Vp<id>_<k> N N__p<id>_<k> 0 measures the current INTO
terminal k of device <id> (positive into the device). <id> and k are the XPEX line's own:
k counts the line's nodes from 0, as kpex's layout database counts a device's terminals.
A 1 ohm shunt across each source carries nothing (the source holds 0 V across it) and lets
KLU solve the deck (PROBE_SHUNT_OHM). A device line parses when its model is a device of
the kit (a .subckt of its ngspice models) with as many nodes as that has terminals, and
every parameter is name=number.

Deck: the corner as sim/liberty.py runs it (liberty.corner_of: model sections, temperature,
VEE); VBIAS ideal (levels.VBIAS) at typ and wcs, from a bias reference instance
(corners.biasref_lines, --bias-netlist) at the other corners; no VBIAS source for a cell
without that pin. The supplies (Liberty kind "supply": the bias reference, the tie-off)
make VBIAS themselves and are loaded as their own benches load them (bench_loads; the bias
reference unloaded, then with its bench's load_uA drawn: LOAD_STEP). A cell without a
substrate tie of its own (a filler, the decap) gets a neighbour's, as the filler's bench.
Inputs: the pairs of the recipe's LIBERTY "ins", else its BENCH "ins", else D/DN and CK/CKN
among its pins (the composed DEMUXes); CK/CKN at levels.CK_CM, every other pair at the
Liberty "cm" or levels.D_CM, SWING_IN/2 either side; a physical cell's single-ended pin
(the antenna's A) held high. Loads: a Liberty load50 output LINE_OHM / DRIVE to GND on each
leg; a DEMUX's channel outputs (BENCH "order" and their N legs) 50 ohm to GND, as
sim/bench_demux.py loads them; every other output open (its DC load is a follower's base
current, which the cell's own wires carry anyway).

States: a de Bruijn sequence of order 3 over the 2^pairs input vectors (each vector: every
pair high or low), repeated until it holds at least 32 vectors; a single copy (two pairs:
64 vectors) gets its first two vectors again at its end, so that the windows across its
wrap are in it too. Order 3 holds every run of three vectors, so up to three latches in
series (a tristage flip-flop) reach every stored state; 32 vectors of one clock pair
carry eight rising edges, a divide-by-4's whole cycle twice. Each vector is held HOLD_PS
with EDGE_PS edges (one transient); the states are the operating point at t=0 (the first
vector applied) and the end of every hold. A sample is used only when it has settled: the
value SETTLE_PS before the hold's end equals it within 1 % of the cell's largest terminal
current (1 uA at least; I(VEE) within 1 % of itself); else exit 1, naming the probe and
the state. A cell without an input pair has one state, its operating point. Self-heating:
the npn's thermal time constant is ~5 ns, longer than a hold, but a CML tail carries the
same current in every state, so the tail currents sit at their DC value from t=0 (a
latch's I(VEE) was measured constant to 0.05 % over 25 ns holds).

Output (JSON, written whole: a temporary file, then renamed; one line per state and per
device): cell, corner, netlist, temperature_C, vee_V, vbias_source, hold_ps, states
[{t_ps, inputs {pin: 0/1}} (the bias reference: and vbias_load_uA)], devices {id: {model,
params, nodes (sub! as null), current_A [per position: [per state], or null for sub!]}},
i_vee_A [per state]: the current INTO the cell at its VEE pin (ngspice's -i(VVEE)), in the
terminals' convention: the currents into the device terminals on the VEE net sum to it.

Exit 0 written; 1 ngspice failed (each of ATTEMPTS) or a sample did not settle; 2 the
inputs (a netlist that is missing, unreadable, lacks the cell's .subckt or holds a device
line that does not parse; an unknown cell or corner; a missing bias netlist where one is
needed). Nothing is written unless it exits 0.
"""
import argparse
import glob
import json
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import levels as L  # noqa: E402
import cells  # noqa: E402
import corners  # noqa: E402
import liberty  # noqa: E402
from bench_core import TOP, diff_sources, load_50, run_ngspice  # noqa: E402

HOLD_PS = 300          # each input vector held this long
EDGE_PS = 10           # its edges (full ramp)
SETTLE_PS = 50         # a sample must equal the value this long before it
ORDER = 3              # de Bruijn order: every run of three vectors
MIN_VECTORS = 32       # a divide-by-4's whole cycle (eight rising edges of one clock pair)
SETTLE_REL, SETTLE_ABS = 0.01, 1e-6   # settled: within 1 % of the largest terminal current, 1 uA at least
GRID_PS = SETTLE_PS    # ngspice's output grid (.option interp): every sample and its check on it
SUB = "sub!"           # the global substrate: no probe (its current is not a wire's)
TIE, TIE_OHM = "ptap1", 260.0   # the substrate tie, and a neighbour's (cells/ecl_fill/tb_ecl_fill.sp)
# The bias reference's bench runs it unloaded (dc) and with its BENCH load_uA drawn from
# VBIAS (load: a block's tail base currents); a chip's load lies between. Its terminal
# currents move both ways with the load (at typ its output npn's -5 %, the resistors from
# GND +1.6 %), so both are states: two holds, the load stepped at the second.
LOAD_STEP = ("bias",)  # the BENCH kinds stepped so
CHUNK = 100            # vectors per wrdata file (short control lines)
NODE = liberty.NODE    # the supplies' nodes in the deck: GND 0, VEE, VBIAS
# Each probe is a 0 V source with PROBE_SHUNT_OHM across it: the source holds 0 V across the
# shunt, so the shunt carries no current and the source's is the terminal's; the shunt gives
# KLU (levels.SPICE_OPTIONS) a conductance where the bare source has none. With bare 0 V
# probes KLU found no operating point of ecl_tsdff and took ecl_div4 through 12 times the
# Newton iterations (29453 against 2397); with the shunts it takes the iterations of
# ngspice's own sparse solver to the same currents (within 1e-13 A), ecl_demux14 7 times faster.
PROBE_SHUNT_OHM = 1.0
# A run that fails is run again, with the truncation error held 7 times tighter (trtol=1),
# then on ngspice's own sparse solver too. The output grid lets ngspice take steps up to
# GRID_PS while the cell rests; the bias reference instance then (at 125 C) met a time step
# too small 3 ps into an edge now and then (ecl_dlatch_hi at slow_vh, ecl_div2 at slow with
# KLU; with or without the probes); trtol=1 took both through, but costs 1.5 times the time
# points everywhere (ecl_demux14 at typ 55 s against 35 s), so it is the second try only.
ATTEMPTS = (L.SPICE_OPTIONS, L.SPICE_OPTIONS + " trtol=1", re.sub(r"\s+klu\b", "", L.SPICE_OPTIONS) + " trtol=1")
assert HOLD_PS % GRID_PS == 0 and SETTLE_PS % GRID_PS == 0 and EDGE_PS < SETTLE_PS


def die(msg, code=2):
    print("em_currents: " + msg, file=sys.stderr)
    sys.exit(code)


# ------------------------------------------------------------------ netlist --
def kit_pins(kit):
    """{device: terminal count} of the kit's ngspice models (their .subckt lines)."""
    out = {}
    for path in sorted(glob.glob(os.path.join(kit, "libs.tech", "ngspice", "models", "*.lib"))):
        try:
            text = open(path, errors="replace").read()
        except OSError:
            continue
        for m in re.finditer(r"(?mi)^\.subckt\s+(\S+)([^\n]*)", text):
            out.setdefault(m.group(1), len([t for t in m.group(2).split() if "=" not in t and t.lower() != "params:"]))
    return out


NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[fpnumkgt])?", re.I)
SCALE = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text):
    """A SPICE number as a JSON value (an integer stays one), or None."""
    m = NUMBER.fullmatch(text)
    if not m:
        return None
    if re.fullmatch(r"[-+]?\d+", text):
        return int(text)
    unit = m.group(3)
    return float(text[:m.start(3)] if unit else text) * SCALE[unit.lower() if unit else None]


def logical_lines(path):
    """The netlist's lines with '+' continuations joined; exit 2 when it cannot be read."""
    try:
        raw = open(path).read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        die("cannot read the netlist %s: %s" % (path, getattr(e, "strerror", None) or e))
    out = []
    for s in raw:
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_device(line, pins, where):
    """(id, model, nodes, params) of an XPEX line; exit 2 when it does not parse."""
    t = line.split()
    m = re.fullmatch(r"(?i)XPEX(\d+)", t[0])
    if not m:
        die("%s: %r is not a device line XPEX<id> (a hierarchical netlist? every device must be probed)"
            % (where, line[:80]))
    k = 1
    while k < len(t) and "=" not in t[k]:
        k += 1
    head, params = t[1:k], t[k:]
    if len(head) < 2:
        die("%s: device line %r: no nodes and model" % (where, line[:80]))
    model, nodes = head[-1], head[:-1]
    if model not in pins:
        die("%s: device line %r: %s is no device of the kit" % (where, line[:80], model))
    if len(nodes) != pins[model]:
        die("%s: device line %r: %d nodes, the kit's %s has %d terminals" % (where, line[:80], len(nodes), model,
                                                                               pins[model]))
    pv = {}
    for p in params:
        kv = p.split("=")
        if len(kv) != 2 or not re.fullmatch(r"[A-Za-z_]\w*", kv[0]) or number(kv[1]) is None:
            die("%s: device line %r: parameter %r does not read" % (where, line[:80], p))
        pv[kv[0]] = number(kv[1])
    return m.group(1), model, nodes, pv


def probe_netlist(cell, path, pins, out):
    """Write the probed copy of the netlist to 'out': {id: (model, nodes, params)} in the
    netlist's order, and the cell's ports."""
    lines = logical_lines(path)
    start = [i for i, s in enumerate(lines) if s.split()[:2] and s.split()[0].lower() == ".subckt"
             and len(s.split()) > 1 and s.split()[1] == cell]
    if not start:
        die("netlist %s has no .subckt %s" % (path, cell))
    i0 = start[0]
    ports = [p for p in lines[i0].split()[2:] if "=" not in p]
    devices, body = {}, []
    i = i0 + 1
    while i < len(lines) and not (lines[i].split() and lines[i].split()[0].lower() == ".ends"):
        s = lines[i]
        t = s.split()
        if t and t[0][0] in "xX":
            did, model, nodes, params = parse_device(s, pins, "%s line %d" % (path, i + 1))
            if did in devices:
                die("%s: device XPEX%s twice" % (path, did))
            devices[did] = (model, nodes, params)
            new = [n if n == SUB else "%s__p%s_%d" % (n, did, k) for k, n in enumerate(nodes)]
            body.append(" ".join([t[0]] + new + t[1 + len(nodes):]))
            for k, n in enumerate(nodes):
                if n != SUB:
                    body += ["Vp%s_%d %s %s 0" % (did, k, n, new[k]),
                             "Rp%s_%d %s %s %g" % (did, k, n, new[k], PROBE_SHUNT_OHM)]
        else:
            body.append(s)
        i += 1
    if i == len(lines):
        die("%s: .subckt %s has no .ends" % (path, cell))
    names = [t.split()[0].lower() for t in body if t.split() and t.split()[0][0] not in "*.$"]
    if len(set(names)) != len(names):
        dup = sorted(set(x for x in names if names.count(x) > 1))
        die("%s: element name(s) %s twice in .subckt %s (or taken by a probe)" % (path, " ".join(dup[:5]), cell))
    text = "\n".join(lines[:i0 + 1] + body + lines[i:]) + "\n"
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, out)
    return devices, ports


# --------------------------------------------------------------------- deck --
def input_pairs(r):
    """[(pin, complement, common mode)]: the Liberty's inputs, else the bench's, else D/DN
    and CK/CKN among the pins (the composed DEMUXes)."""
    lib, bench = r.LIBERTY or {}, r.BENCH or {}
    ins = lib.get("ins") or bench.get("ins") or {p: n for p, n in (("D", "DN"), ("CK", "CKN"))
                                                 if p in r.PINS and n in r.PINS}
    return [(p, n, L.CK_CM if p == "CK" else lib.get("cm", L.D_CM)) for p, n in ins.items()]


def bench_loads(r):
    """A supply's load as its own bench (cells/<cell>/tb_<cell>.sp, sim/bench_dc.py) puts
    it on: the template's elements after its XDUT line (the bias reference: a replica latch
    tail on VBIAS; the tie-off: 10 uA pushed into VBIAS). Their VEE is a source of their own
    (VEE_LOAD), so that I(VVEE) stays the cell's. Not an ideal VBIAS source, as the
    Liberty's decks keep at a supply's output (they want its static power only): it would
    fight the cell's own output, and the cell's currents would be set by the difference
    between the two, currents no chip sees; its EM figures are those of the cell making
    VBIAS for its load. The bias reference's load step (its bench's dc and load runs) is
    main's: see LOAD_STEP."""
    tpl = r.deck()
    if not tpl:
        die("%s: a supply without a bench deck to take its load from" % r.name)
    out, after = [], False
    for raw in open(tpl):
        s = raw.strip()
        if s.upper().startswith("XDUT "):
            after = True
            continue
        if not after or not s or s.startswith("*"):
            continue
        if s.startswith(".") or "{{" in s:   # the bench's own EXTRA, TRAN and .control: its loads end
            break
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
            continue
        out.append(" ".join("VEE_LOAD" if x == "VEE" else x for x in s.split()))
    return out


def de_bruijn(k, n):
    """The lexicographically least de Bruijn sequence of order n over k symbols."""
    a, seq = [0] * k * n, []

    def db(t, p):
        if t > n:
            if n % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq


def vectors(npairs):
    """The input vectors in order, each a tuple of bits (one per pair); none without a pair."""
    if not npairs:
        return []
    seq = de_bruijn(2 ** npairs, ORDER)
    reps = -(-MIN_VECTORS // len(seq))
    sym = seq * reps + (seq[:ORDER - 1] if reps == 1 else [])
    return [tuple((s >> (npairs - 1 - j)) & 1 for j in range(npairs)) for s in sym]


# ---------------------------------------------------------------------- run --
def read_columns(path, ncol):
    """A wrdata file: (times, [columns]); exit 1 when it does not read whole."""
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        die("cannot read the simulation output %s: %s" % (path, e.strerror or e), 1)
    if not lines or len(lines[0].split()) != ncol + 1:
        die("%s: a header of %d columns, want %d" % (path, len(lines[0].split()) if lines else 0, ncol + 1), 1)
    rows = []
    for n, s in enumerate(lines[1:], 2):
        v = s.split()
        if not v:
            continue
        try:
            rows.append([float(x) for x in v])
        except ValueError:
            rows.append([])
        if len(rows[-1]) != ncol + 1 or not all(math.isfinite(x) for x in rows[-1]):
            die("%s:%d: a row that does not read (or not a number)" % (path, n), 1)
    if not rows:
        die("%s: no row" % path, 1)
    return [r[0] for r in rows], [[r[c] for r in rows] for c in range(1, ncol + 1)]


def at(times, col, t, what):
    """The column's value at time t (a point of the output grid)."""
    k = min(range(len(times)), key=lambda i: abs(times[i] - t))
    if abs(times[k] - t) > 1e-15:
        die("%s: no output point at %g ps (nearest %g ps)" % (what, t * 1e12, times[k] * 1e12), 1)
    return col[k]


def dumps(out):
    """The record as JSON text: one line per state and per device."""
    def block(key, v, op, cl):
        rows = list(v.items()) if isinstance(v, dict) else list(enumerate(v))
        body = ["  %s%s" % ("" if isinstance(v, list) else json.dumps(k) + ": ", json.dumps(x)) for k, x in rows]
        return ' %s: %s\n%s\n %s' % (json.dumps(key), op, ",\n".join(body), cl) if rows else \
            ' %s: %s%s' % (json.dumps(key), op, cl)
    parts = [block(k, v, "[", "]") if k == "states" else block(k, v, "{", "}") if k == "devices" else
             " %s: %s" % (json.dumps(k), json.dumps(v)) for k, v in out.items()]
    return "{\n" + ",\n".join(parts) + "\n}\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--bias-netlist", help="corners other than typ, wcs: the bias reference's netlist that sets VBIAS")
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()

    try:
        r = cells.load(a.cell)
    except cells.RecipeError as e:
        die(str(e))
    if a.corner not in L.CORNERS:
        die("unknown corner %s (known: %s)" % (a.corner, ", ".join(L.CORNERS)))
    if not os.path.isfile(a.netlist):
        die("netlist %s not found" % a.netlist)
    if not os.path.isdir(os.path.dirname(os.path.abspath(a.out))):
        die("no folder for the output %s" % a.out)
    hbt, res, temp, vee, from_ref = liberty.corner_of(a.corner)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    pins = kit_pins(kit)
    if not pins:
        die("no device models under %s/libs.tech/ngspice/models (PDK_ROOT)" % kit)
    try:
        os.makedirs(a.rundir, exist_ok=True)
    except OSError as e:
        die("cannot make the run folder %s: %s" % (a.rundir, e.strerror or e))
    netlist = os.path.join(os.path.abspath(a.rundir), "%s.probed.spice" % a.cell)
    devices, ports = probe_netlist(a.cell, a.netlist, pins, netlist)

    lib = r.LIBERTY or {}
    supply = lib.get("kind") == "supply"
    # VBIAS: a supply makes it (loaded as its bench loads it); every other cell with the pin
    # takes the corner's (ideal at typ and wcs, the bias reference's elsewhere)
    bias_lines, extra = [], []
    if supply:
        extra = bench_loads(r)
        vbias_source = "the cell's own output, loaded as its bench %s: %s" % (
            os.path.relpath(r.deck(), TOP), "; ".join(extra))
    elif "VBIAS" not in ports:
        vbias_source = "none: no VBIAS pin"
    elif from_ref:
        bias = a.bias_netlist
        if not bias or not os.path.isfile(bias):
            die("corner %s takes VBIAS from %s: --bias-netlist %s is not a file" % (a.corner, liberty.BIAS, bias))
        try:
            has = re.search(r"(?mi)^\.subckt\s+%s\s" % re.escape(liberty.BIAS), open(bias).read())
        except (OSError, UnicodeDecodeError) as e:
            die("cannot read the bias netlist %s: %s" % (bias, getattr(e, "strerror", None) or e))
        if not has:
            die("bias netlist %s has no .subckt %s" % (bias, liberty.BIAS))
        bias_lines = corners.biasref_lines(os.path.abspath(bias), vee)
        vbias_source = "%s instance (%s)" % (liberty.BIAS, os.path.relpath(os.path.abspath(bias), TOP))
    else:
        bias_lines = ["VVBIAS VBIAS 0 %g" % L.VBIAS]
        vbias_source = "ideal %g V" % L.VBIAS

    pairs = input_pairs(r)
    vecs = vectors(len(pairs))
    H, tr = HOLD_PS * 1e-12, EDGE_PS * 1e-12
    n = len(vecs)
    loads = None    # the load drawn from VBIAS in each hold (a stepped supply), uA
    if supply and r.BENCH.get("kind") in LOAD_STEP:
        loads = [0.0, float(r.BENCH["load_uA"])]
        extra.append("ILOAD VBIAS VEE_LOAD PWL(0p 0 %dp 0 %dp %gu)" % (HOLD_PS, HOLD_PS + EDGE_PS, loads[1]))
        vbias_source += "; then ILOAD VBIAS VEE_LOAD %g uA (its bench's load run)" % loads[1]
        vecs, n = [()] * len(loads), len(loads)
    tstop = n * H if n else GRID_PS * 1e-12
    stim = []
    for j, (p, q, cm) in enumerate(pairs):
        ev = [(0.0, vecs[0][j])] + [(i * H + tr / 2, v[j]) for i, v in enumerate(vecs) if i]
        stim += diff_sources(p, q, ev, cm, L.SWING_IN, tr, tstop).strip().splitlines()
    # a physical cell's single-ended pins (the antenna's A) held high, liberty.static's first state
    for p in lib.get("pins") or []:
        stim.append("V%s %s 0 %g" % (p, p, lib.get("cm", L.D_CM) + L.SWING_IN / 2))
    if lib.get("load50"):
        stim += ["RL%s %s 0 %g" % (o, o, L.LINE_OHM / r.DRIVE) for o in lib["out"]]
    if (r.BENCH or {}).get("kind") == "demux":
        stim += load_50([x for ch in sorted(r.BENCH["order"]) for x in (ch, ch + "N")]).strip().splitlines()

    if not any(model == TIE for model, _, _ in devices.values()):
        # no substrate tie of its own (a filler, the decap): the neighbours' ptap1 ties it in a
        # row, as the filler's bench has it (without one sub! floats and has no operating point)
        extra += ["RSUB %s VEE_LOAD %g" % (SUB, TIE_OHM)]
    if any("VEE_LOAD" in x.split() for x in extra):
        extra = ["VVEE_LOAD VEE_LOAD 0 %g" % vee] + extra

    probes = [(did, k) for did, (_, nodes, _) in devices.items() for k, nd in enumerate(nodes) if nd != SUB]
    names = ["i(vvee)"] + ["i(v.xdut.vp%s_%d)" % (did, k) for did, k in probes]
    deck = [".lib cornerHBT.lib %s" % hbt, ".lib cornerRES.lib %s" % res, ".lib cornerDIO.lib dio_tt",
            ".include %s" % netlist, ".temp %g" % temp, L.SPICE_OPTIONS,
            # the output on a grid that holds every sample and its settling check
            ".option interp",
            "VVEE VEE 0 %g" % vee] + bias_lines + stim + extra + \
        ["XDUT %s %s" % (" ".join(NODE.get(p, p) for p in ports), a.cell),
         ".tran %dp %dp" % (GRID_PS, round(tstop * 1e12)), ".control"]
    deck += ["save " + " ".join(names[i:i + CHUNK]) for i in range(0, len(names), CHUNK)]
    deck += ["run", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    chunks = [names[i:i + CHUNK] for i in range(0, len(names), CHUNK)]
    deck += ["wrdata wave_%d.txt %s" % (c, " ".join(v)) for c, v in enumerate(chunks)]
    deck += [".endc", ".end"]
    for f in glob.glob(os.path.join(a.rundir, "wave_*.txt")) + glob.glob(os.path.join(a.rundir, "ngspice_*.log")):
        os.remove(f)   # a former run's waves are never read, its logs never taken for this one's
    errs = []
    for k, options in enumerate(ATTEMPTS):
        if k:
            print("%s %s: %s; again with '%s'" % (a.cell, a.corner, errs[-1], options))
            os.replace(os.path.join(a.rundir, "ngspice.log"), os.path.join(a.rundir, "ngspice_%d.log" % k))
        _, log, err = run_ngspice("\n".join(options if x == L.SPICE_OPTIONS else x for x in deck) + "\n", a.rundir, kit)
        if not err:
            break
        errs.append(err)
        if "step limit" in err:   # a count reached: a tighter step would take more
            break
    if err:
        die("%s %s: ngspice: %s (%s)" % (a.cell, a.corner, "; then ".join(errs), os.path.join(a.rundir, "ngspice.log")), 1)
    times, cols = None, []
    for c, v in enumerate(chunks):
        t, cc = read_columns(os.path.join(a.rundir, "wave_%d.txt" % c), len(v))
        if times is not None and t != times:
            die("wave_%d.txt: another time grid than wave_0.txt" % c, 1)
        times = t
        cols += cc

    # the states: the operating point (t=0, the first vector), then the end of each hold
    t_states = [0.0] + [(i + 1) * H for i in range(n)]
    state_vec = ([vecs[0]] + vecs) if n else [()]
    state_load = [loads[0]] + loads if loads else None
    what = os.path.join(a.rundir, "wave_*.txt")
    samples = [[at(times, col, t, what) for t in t_states] for col in cols]
    big = max((abs(x) for col in samples[1:] for x in col), default=0.0)
    tol = max(SETTLE_REL * big, SETTLE_ABS)

    def state_name(s):
        return "state %d (t %d ps, %s)" % (s, round(t_states[s] * 1e12), " ".join(
            "%s=%d" % (p, b) for (p, _, _), b in zip(pairs, state_vec[s])) or (
            "%g uA drawn from VBIAS" % state_load[s] if state_load else "no inputs"))

    for c, col in enumerate(cols):
        # I(VVEE), the sum of the tails, against 1 % of itself: one tail's settling, summed
        # over a block's worth, is no more a terminal's current (ecl_demux14 at slow: its
        # 60 tails, each a few uA from VBIAS settling after a clock edge)
        tol_c = tol if c else max(SETTLE_REL * max(abs(x) for x in samples[0]), SETTLE_ABS)
        label = "I(VVEE)" if c == 0 else "device %s terminal %d (%s)" % (
            probes[c - 1][0], probes[c - 1][1], devices[probes[c - 1][0]][1][probes[c - 1][1]])
        for s in range(1, len(t_states)):
            before = at(times, col, t_states[s] - SETTLE_PS * 1e-12, what)
            if abs(samples[c][s] - before) > tol_c:
                die("%s %s: %s not settled at the end of %s: %.4g A, %.4g A %d ps before (tolerance %.3g A)" % (
                    a.cell, a.corner, label, state_name(s), samples[c][s], before, SETTLE_PS, tol_c), 1)

    cur = dict(zip(probes, samples[1:]))
    out = dict(cell=a.cell, corner=a.corner, netlist=os.path.relpath(os.path.abspath(a.netlist), TOP),
               temperature_C=temp, vee_V=vee, vbias_source=vbias_source, hold_ps=HOLD_PS,
               states=[dict(t_ps=round(t * 1e12), inputs={p: b for (p, _, _), b in zip(pairs, v)},
                            **({"vbias_load_uA": state_load[s]} if state_load else {}))
                       for s, (t, v) in enumerate(zip(t_states, state_vec))],
               devices={did: dict(model=model, params=params, nodes=[None if nd == SUB else nd for nd in nodes],
                                  current_A=[None if nd == SUB else cur[(did, k)] for k, nd in enumerate(nodes)])
                        for did, (model, nodes, params) in devices.items()},
               i_vee_A=[-x for x in samples[0]])
    tmp = a.out + ".tmp"
    try:
        with open(tmp, "w") as f:
            f.write(dumps(out))
        os.replace(tmp, a.out)
    except OSError as e:
        die("cannot write %s: %s" % (a.out, e.strerror or e))
    print("%s %s: %d devices, %d probes, %d states, largest terminal current %.3g mA, I(VEE) %.3f..%.3f mA" % (
        a.cell, a.corner, len(devices), len(probes), len(t_states), big * 1e3,
        min(out["i_vee_A"]) * 1e3, max(out["i_vee_A"]) * 1e3))


if __name__ == "__main__":
    main()
