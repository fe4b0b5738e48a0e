#!/usr/bin/env python3
"""Electromigration: every wire, via and contact of a cell held to the kit's DC current limits.

  em_check.py --gds T.gds --cell T --ports P.json --limits L.json --rules R.json --out em.json [--md em.md]

The currents: P.json (flow/em_ports.py) gives each device terminal's injection boxes on its
metal and its DC current in every state (every input and stored state, at each corner run),
and the contacts' and devices' own items (contacts per terminal, the npn's ICmax, the rppd's
Imax). The limits: L.json (flow/em_limits.py, the kit's process specification, section 2.15).

The wiring: the cell's metal stack from its GDS (flow/klayout/wiring.py: Metal1..TopMetal2
and their cuts, nets by connectivity). Each net is meshed and solved at DC:
- each polygon of each metal is cut into tiles on the lines of its own vertices, the cuts
  landing on it, the injection boxes and the kit devices' own metal over it, every tile at most
  MAX_TILE_UM on a side; neighbouring tiles are joined by the sheet resistance (the kit's ITF
  RPSQ, R.json) of the half-tiles between their centres, each cut by its resistance (the ITF's
  RPV at the deck's cut size, R.json);
- a device terminal's current leaves the net spread over its injection boxes by area;
- the pins are where the cell's neighbours and the block feed it, all at one potential: a rail
  that reaches both side edges of the cell is fed across its width at both edges (its
  neighbours in a row), a pin on a top metal (a power strap) at both of its ends, any other pin
  at its text. This is the cell's own current only; the current a row's rails carry for other
  cells is the block's (README, Rails).
The elements judged, each in the state (over every state of every corner) that loads it most:
- a wire's cross-section: every grid line across a polygon cuts it into chords (the metal
  crossed from edge to edge); a chord's current is the sum of the magnitudes of the currents
  crossing it (no cancellation, the safe side), its limit the kit's for its width (a thin
  row's current up to its width range, the wide row's mA/um above). Consecutive chords of one
  span form a straight wire segment, reported once, at its worst chord;
- a cut: each cut's own current against the per-cut limit; the cuts joining the same two
  polygons form a via array, reported once, at its worst cut, with its cut count;
- contacts and devices, as P.json states them.
The kit's PCells' own metal and cuts (shapes inside the kit's device cells) are reported
apart, and judged by the device's own rating where the kit gives one (P.json's devices); the
cell's verdict is its worst ratio over its own wiring (rails included) and its devices'
ratings. Exit 0 = written (whatever the ratios: the list of figures judges them), 1 = the
check cannot be made on this layout (a terminal on no metal, a net whose currents do not
balance, a non-Manhattan shape), 2 = bad input. Nothing is half-written.
"""
import argparse, bisect, json, math, os, sys

# flow/ itself (a script's folder, but not when the tests load it as a module), and flow/klayout
# appended, not first: its array.py would shadow the standard library's array (scipy imports it)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), "klayout"))


def die(msg, code=2):
    print("em: " + msg, file=sys.stderr)
    sys.exit(code)


try:
    import klayout.db as kdb
    import numpy as np
    import scipy.sparse as sp
    import scipy.sparse.linalg as spla
except ImportError as e:
    die("needs klayout, numpy and scipy (run it with .venv-pex/bin/python): %s" % e)

import wiring  # noqa: E402  (the kit's layer map and the stack's nets)
from pex_netlist import write  # noqa: E402  (whole or not at all: a temporary file, then renamed)

# The largest tile side: a wire is resolved to at least this across its length, a wide
# rail or strap across its width (the current of a cross-section does not depend on it; its
# spread between the cuts of an array and along a rail does, little below this)
MAX_TILE_UM = 0.5
# A net with no pin balances its device currents by KCL: what is left over must be below
# this share of its largest terminal current, or the currents are not this layout's
KCL_TOL = 1e-3
# the kit's device cells (PCells placed by the generator): their own metal is reported apart
KIT_DEVICES = ("npn13G2", "rppd", "rsil", "rhigh", "ptap1", "ntap1", "cap_cmim", "dantenna", "dpantenna")
STACK = wiring.STACK
METALS = [n for n in STACK if "Via" not in n]
VIAS = [n for n in STACK if "Via" in n]
# a pin's text joins the tiles it touches through this (S): far above any tile's (~10 S)
SHORT_S = 1e6
# A ratio is written to PLACES places, rounded up: never down onto the limit (1.00002 is
# 1.0001, not met). Before that, digits below the solver's precision are dropped (a sparse LU
# on these networks agrees to about 1e-12): a wire at exactly its limit reads 1.0.
PLACES = 4
NOISE_PLACES = 9


def ratio_of(current, limit):
    """current / limit, rounded up to PLACES places (the solver's noise dropped first)."""
    if limit <= 0:
        return float("inf")
    q = round(current / limit * 10 ** PLACES, NOISE_PLACES - PLACES)
    return math.ceil(q) / 10 ** PLACES


def resistances(rules, path):
    """{metal: ohm/sq}, {via: ohm per cut} from the rules the build read from the kit
    (build/rules.json, flow/rules.py: the ITF's RPSQ, and its RPV scaled to the deck's drawn
    cut: every cut is drawn at that one size, the deck's V1_a, Vn_a, TV1_a, TV2_a)."""
    try:
        rs = {m: float(rules["sheet_ohm"][m]) for m in METALS}
        rv = {v: float(rules["cut_ohm"][v]) for v in VIAS}
    except (KeyError, TypeError, ValueError) as e:
        die("the rules %s give no resistance: %s" % (path, e))
    return rs, rv


def wire_limit_mA(lim, metal, w_um):
    """The kit's DC limit of a wire of width w on a metal (process specification, section 2.15)."""
    r = lim["metals"][metal]
    if "thin_mA" in r and w_um <= r["thin_to_um"] + 1e-9:
        return r["thin_mA"]
    return r["mA_per_um"] * w_um


# ------------------------------------------------------------------- reading --
def read_json(path, what):
    try:
        return json.load(open(path))
    except (OSError, ValueError) as e:
        die("cannot read the %s %s: %s" % (what, path, e))


def check_ports(P, path):
    """P.json as flow/em_ports.py writes it, or exit 2 naming what is missing."""
    try:
        states = P["states"]
        n = len(states)
        if n < 1:
            raise ValueError("no state")
        for p in P["ports"]:
            for k in ("id", "layer", "boxes", "current_A"):
                if k not in p:
                    raise ValueError("a port has no %s" % k)
            if len(p["current_A"]) != n or not all(isinstance(x, (int, float)) for x in p["current_A"]):
                raise ValueError("port %s has %d currents for %d states" % (p["id"], len(p["current_A"]), n))
            if not p["boxes"] or not all(len(b) == 4 for b in p["boxes"]):
                raise ValueError("port %s has no boxes" % p["id"])
            if p["layer"] not in METALS:
                raise ValueError("port %s is on %s, not a metal" % (p["id"], p["layer"]))
        for key in ("contacts", "devices"):
            for it in P[key]:
                for k in ("id", "current_mA", "limit_mA", "state"):
                    if k not in it:
                        raise ValueError("a %s item has no %s" % (key, k))
    except (KeyError, TypeError, ValueError) as e:
        die("the ports %s do not read: %s" % (path, e))


# -------------------------------------------------------------------- meshing --
class Grid:
    """One polygon of one metal, cut into tiles: xs, ys the grid lines (um), inside[i, j]
    the tile between xs[i]..xs[i+1] and ys[j]..ys[j+1] is metal; node[i, j] its node."""

    def __init__(self, metal, poly, dbu, lines_x, lines_y, dev_region):
        self.metal = metal
        bb = poly.bbox()
        xs = {bb.left, bb.right} | {p.x for p in poly.each_point_hull()}
        ys = {bb.bottom, bb.top} | {p.y for p in poly.each_point_hull()}
        for h in range(poly.holes()):
            xs |= {p.x for p in poly.each_point_hole(h)}
            ys |= {p.y for p in poly.each_point_hole(h)}
        # the lines strictly inside the box, from the net's sorted arrays
        xs |= set(lines_x[np.searchsorted(lines_x, bb.left, "right"):np.searchsorted(lines_x, bb.right, "left")].tolist())
        ys |= set(lines_y[np.searchsorted(lines_y, bb.bottom, "right"):np.searchsorted(lines_y, bb.top, "left")].tolist())
        self.xs = refine(sorted(xs), int(round(MAX_TILE_UM / dbu)))
        self.ys = refine(sorted(ys), int(round(MAX_TILE_UM / dbu)))
        self.dbu = dbu
        self.bbox = bb
        self.inside = self.cover(kdb.Region(poly))
        self.device = self.cover(dev_region & kdb.Region(poly)) & self.inside if not dev_region.is_empty() else \
            np.zeros_like(self.inside)

    def cover(self, region):
        """Tiles covered by a Manhattan region whose edges are grid lines."""
        m = np.zeros((len(self.xs) - 1, len(self.ys) - 1), dtype=bool)
        for p in region.merged().each():
            for t in p.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                b = t.bbox()
                if b.area() != t.area():
                    die("%s: a shape at %s is not Manhattan: the tiles cannot hold it" % (self.metal, b), 1)
                i0, i1 = bisect.bisect_left(self.xs, b.left), bisect.bisect_left(self.xs, b.right)
                j0, j1 = bisect.bisect_left(self.ys, b.bottom), bisect.bisect_left(self.ys, b.top)
                m[i0:i1, j0:j1] = True
        return m

    def tiles_at(self, x, y):
        """The metal tiles whose closed box holds the point: one inside a tile, two on a grid
        line, four at a corner (fewer at the polygon's edge)."""
        def spans(lines, v):
            k = bisect.bisect_left(lines, v)
            if k < len(lines) and lines[k] == v:
                return [i for i in (k - 1, k) if 0 <= i < len(lines) - 1]
            return [k - 1] if 0 < k < len(lines) else []
        return [(i, j) for i in spans(self.xs, x) for j in spans(self.ys, y) if self.inside[i, j]]


def refine(lines, step):
    """Grid lines with no interval longer than step (each long one split evenly)."""
    out = [lines[0]]
    for a, b in zip(lines, lines[1:]):
        k = max(1, -(-(b - a) // step))
        # halves rounded away from 0: a layout symmetric about 0 gets a symmetric grid
        out += [int(math.copysign(math.floor(abs((a * (k - q) + b * q) / k) + 0.5), a * (k - q) + b * q))
                for q in range(1, k)] + [b]
    return out


class Mesh:
    """The resistor network of one net: tiles of every polygon, the links between them and the cuts."""

    def __init__(self):
        self.grids, self.n, self.nl = [], 0, 0
        self.la, self.lb, self.lg = [], [], []   # link end nodes and conductance (S)
        self.links = []     # per grid: (orientation, i-array, j-array, index offset into la)
        self.cuts = []      # (via, box, its links to the metal above, grid below, grid above, device)

    def add_grid(self, g, rs):
        idx = np.full(g.inside.shape, -1, dtype=np.int64)
        k = int(g.inside.sum())
        idx[g.inside] = np.arange(self.n, self.n + k)
        g.node = idx
        self.n += k
        dx = np.diff(np.array(g.xs, dtype=float)) * g.dbu
        dy = np.diff(np.array(g.ys, dtype=float)) * g.dbu
        g.dx, g.dy = dx, dy
        rec = []
        # x links: tile (i, j) to (i + 1, j), across the grid line xs[i + 1]
        both = g.inside[:-1, :] & g.inside[1:, :]
        ii, jj = np.nonzero(both)
        G = dy[jj] / (rs * (dx[ii] / 2 + dx[ii + 1] / 2))
        rec.append(("x", ii, jj, self.nl))
        self.add_links(idx[ii, jj], idx[ii + 1, jj], G)
        both = g.inside[:, :-1] & g.inside[:, 1:]
        ii, jj = np.nonzero(both)
        G = dx[ii] / (rs * (dy[jj] / 2 + dy[jj + 1] / 2))
        rec.append(("y", ii, jj, self.nl))
        self.add_links(idx[ii, jj], idx[ii, jj + 1], G)
        g.links = rec
        self.grids.append(g)

    def add_links(self, a, b, G):
        """Links a[k]-b[k] of conductance G[k]; their indices."""
        a, b, G = np.asarray(a, np.int64), np.asarray(b, np.int64), np.asarray(G, float)
        self.la.append(a); self.lb.append(b); self.lg.append(G)
        self.nl += len(a)
        return np.arange(self.nl - len(a), self.nl)

    def new_node(self):
        self.n += 1
        return self.n - 1

    def finish(self):
        self.A = np.concatenate(self.la) if self.la else np.zeros(0, np.int64)
        self.B = np.concatenate(self.lb) if self.lb else np.zeros(0, np.int64)
        self.G = np.concatenate(self.lg) if self.lg else np.zeros(0)


def solve(mesh, inj, fixed):
    """Node voltages (n x S) for injections inj (n x S, A into the net) with the nodes in
    fixed held at 0 V; with none fixed, the first node is the reference."""
    n = mesh.n
    L = sp.coo_matrix((np.concatenate([mesh.G, mesh.G, -mesh.G, -mesh.G]),
                       (np.concatenate([mesh.A, mesh.B, mesh.A, mesh.B]),
                        np.concatenate([mesh.A, mesh.B, mesh.B, mesh.A]))), shape=(n, n)).tocsr()
    fix = np.zeros(n, dtype=bool)
    fix[list(fixed) if fixed else [0]] = True
    free = np.nonzero(~fix)[0]
    V = np.zeros_like(inj)
    if len(free):
        lu = spla.splu(L[free][:, free].tocsc())
        V[free] = lu.solve(inj[free])
    return V


# -------------------------------------------------------------------- elements --
def chords(g, I):
    """The wire segments of one grid: [(orientation, line range, span, width um, worst
    current A, state, device?)] from the link currents I (links of this grid x S)."""
    out = []
    for orient, ii, jj, off in g.links:
        if len(ii) == 0:
            continue
        cur = np.abs(I[off:off + len(ii)])
        # a chord: links on one grid line (i for x links, j for y links) over consecutive rows
        line, row = (ii, jj) if orient == "x" else (jj, ii)
        order = np.lexsort((row, line))
        line, row, cur = line[order], row[order], cur[order]
        ii_o, jj_o = ii[order], jj[order]
        brk = np.ones(len(line), dtype=bool)
        brk[1:] = (line[1:] != line[:-1]) | (row[1:] != row[:-1] + 1)
        starts = np.nonzero(brk)[0]
        sums = np.add.reduceat(cur, starts, axis=0)
        ends = np.append(starts[1:], len(line)) - 1
        lens = g.dy if orient == "x" else g.dx
        width = np.add.reduceat(lens[row], starts)
        # device metal: every tile on both sides of the chord is a kit device's own
        if orient == "x":
            dev = g.device[ii_o, jj_o] & g.device[ii_o + 1, jj_o]
        else:
            dev = g.device[ii_o, jj_o] & g.device[ii_o, jj_o + 1]
        alldev = np.logical_and.reduceat(dev, starts)
        # segments: consecutive grid lines whose chords span the same rows
        seg_key = None
        for k, s in enumerate(starts):
            key = (int(row[s]), int(row[ends[k]]), bool(alldev[k]))
            ln = int(line[s])
            if seg_key is not None and key == seg_key and ln == prev + 1:
                seg.append(k)
            else:
                if seg_key is not None:
                    out.append(segment(g, orient, seg_lines, seg, sums, width, seg_key))
                seg, seg_key, seg_lines = [k], key, []
            seg_lines.append(ln)
            prev = ln
        out.append(segment(g, orient, seg_lines, seg, sums, width, seg_key))
    return out


def segment(g, orient, lines, ks, sums, width, key):
    """A straight run of chords of one span: its worst chord."""
    s = sums[ks]                     # chords x states
    flat = int(np.argmax(s))
    kk, state = divmod(flat, s.shape[1])
    r0, r1, dev = key
    pos = g.xs if orient == "x" else g.ys
    other = g.ys if orient == "x" else g.xs
    a, b = pos[lines[0] + 1] * g.dbu, pos[lines[-1] + 1] * g.dbu     # the run's first and last grid line
    c0, c1 = other[r0] * g.dbu, other[r1 + 1] * g.dbu
    box = (a, c0, b, c1) if orient == "x" else (c0, a, c1, b)
    return dict(kind="wire", layer=g.metal, width_um=round(float(width[ks[kk]]), 4), current_A=float(s[kk, state]),
                state=int(state), device=dev, box=[round(v, 3) for v in box],
                flow="x" if orient == "x" else "y")


# -------------------------------------------------------------------- the cell --
def texts_of(ly, cell, textl):
    out = []
    for metal in METALS:
        if metal not in textl:
            continue
        li = ly.find_layer(*textl[metal])
        if li is None:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                out.append((s.text.string, metal, s.text.trans.disp))
    return out


def device_region(ly, cell, ld):
    """The kit devices' own shapes of one layer, flattened into the cell."""
    li = ly.find_layer(*ld)
    reg = kdb.Region()
    if li is None:
        return reg
    it = kdb.RecursiveShapeIterator(ly, cell, li)
    while not it.at_end():
        path = it.path()
        sh = it.shape()
        if (sh.is_box() or sh.is_polygon() or sh.is_path()) and \
                any(ly.cell(e.cell_inst().cell_index).name.split("$")[0] in KIT_DEVICES for e in path):
            reg.insert(sh.polygon.transformed(it.trans()))
        it.next()
    return reg.merged()


def check(a):
    for f in (a.gds, a.ports, a.limits, a.rules):
        if not os.path.isfile(f):
            die("no input %s" % f)
    P = read_json(a.ports, "ports")
    check_ports(P, a.ports)
    lim = read_json(a.limits, "limits")
    try:
        for m in METALS:
            wire_limit_mA(lim, m, 1.0)
        cut_lim = {v: lim["cuts"][v]["mA_per_cut"] for v in VIAS}
    except (KeyError, TypeError) as e:
        die("the limits %s do not read: %s" % (a.limits, e))
    rs, rv = resistances(read_json(a.rules, "rules"), a.rules)
    ly = kdb.Layout()
    try:
        ly.read(a.gds)
    except RuntimeError as e:
        die("cannot read %s: %s" % (a.gds, str(e).splitlines()[0]))
    cell = ly.cell(a.cell)
    if cell is None:
        die("%s has no cell %s" % (a.gds, a.cell))
    try:
        drawn, textl = wiring.kit_layers()
    except wiring.WiringError as e:
        die(str(e))
    dbu = ly.dbu
    cbox = cell.bbox()
    S = len(P["states"])
    # the kit devices' own shapes and the cell's own pin texts, read from the hierarchy; then
    # the cell flattened, so that every net is one of its own (a composed cell's slices' wiring
    # and the rails that join them are one net)
    dev_reg = {n: device_region(ly, cell, drawn[n]) for n in STACK}
    texts = texts_of(ly, cell, textl)
    cell.flatten(-1, True)
    try:
        W = wiring.Wiring(ly, cell)
    except wiring.WiringError as e:
        die(str(e))

    # ports: which net each lands on (its boxes' centres on its metal)
    def to_dbu(v):
        return int(round(v / dbu))
    nets = {}
    for net in W.circuit.each_net():
        nets[net.cluster_id] = net
    port_net = {}
    for k, p in enumerate(P["ports"]):
        found = set()
        for b in p["boxes"]:
            c = kdb.DPoint((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
            n = W.l2n.probe_net(W.regions[p["layer"]], c)
            found.add(n.cluster_id if n is not None else None)
        if None in found or len(found) != 1:
            die("%s: port %s lands on %s" % (a.cell, p["id"], "no metal" if None in found else "several nets"), 1)
        port_net.setdefault(found.pop(), []).append(k)
    pin_net = {}
    for name, metal, pt in texts:
        n = W.l2n.probe_net(W.regions[metal], pt.to_dtype(dbu))
        if n is not None:
            pin_net.setdefault(n.cluster_id, []).append((name, metal, pt))

    elements, pcell, nets_out = [], [], {}
    for cid in sorted(set(port_net) | set(pin_net)):
        net = nets[cid]
        pins = pin_net.get(cid, [])
        ports = [P["ports"][k] for k in port_net.get(cid, [])]
        # a net is named by its pin, else by the extraction's name of it (the ports'), else by its cluster
        kp = sorted({p.get("net") for p in ports if p.get("net")})
        name = pins[0][0] if pins else (kp[0] if len(kp) == 1 else "net%d" % cid)
        if not ports:
            continue      # a net with pins and no device terminal carries no current of this cell
        r = check_net(W, net, name, pins, ports, dev_reg, rs, rv, lim, cut_lim, cbox, dbu, S, a.cell)
        elements += r[0]
        pcell += r[1]
        nets_out[name] = r[2]
    for it in P["contacts"]:
        pcell.append(dict(it, kind="contact"))
    devices = [dict(it, kind="device") for it in P["devices"]]
    for e in elements + pcell + devices:
        e["ratio"] = ratio_of(e["current_mA"], e["limit_mA"])
    key = lambda e: (-e["ratio"], e.get("net", ""), e.get("layer", ""), str(e.get("box", e.get("id"))))
    elements.sort(key=key); pcell.sort(key=key); devices.sort(key=key)
    rails = [e for e in elements if e["rail"]]
    own = [e for e in elements if not e["rail"]]
    judged = elements + devices
    worst = max(judged, key=lambda e: e["ratio"]) if judged else None
    out = {"cell": a.cell, "limits": {"source": lim.get("source"), "temperature_C": lim.get("temperature_C"),
                                      "lifetime_years": lim.get("lifetime_years")},
           "states": P["states"], "corners": P.get("corners", []),
           "ratio": worst["ratio"] if worst else 0.0, "worst": worst,
           "worst_wiring": own[0] if own else None, "worst_rail": rails[0] if rails else None,
           "worst_device": devices[0] if devices else None, "worst_pcell": pcell[0] if pcell else None,
           "over": {"wiring": sum(e["ratio"] > 1 for e in own), "rail": sum(e["ratio"] > 1 for e in rails),
                    "device": sum(e["ratio"] > 1 for e in devices), "pcell": sum(e["ratio"] > 1 for e in pcell)},
           "counts": {"wiring": len(own), "rail": len(rails), "device": len(devices), "pcell": len(pcell)},
           "nets": nets_out, "elements": elements, "pcell": pcell, "devices": devices,
           "max_tile_um": MAX_TILE_UM}
    write(a.out, json.dumps(out, indent=1, sort_keys=True) + "\n")
    if a.md:
        write(a.md, report_md(out))
    print("%s: worst electromigration ratio %.3f (%s)" % (a.cell, out["ratio"], describe(worst) if worst else "no current"))


def check_net(W, net, name, pins, ports, dev_reg, rs, rv, lim, cut_lim, cbox, dbu, S, cell_name):
    """Mesh, solve and judge one net: (wiring elements, PCell elements, summary)."""
    l2n = W.l2n
    polys = {m: list(l2n.shapes_of_net(net, W.regions[m], True).merged().each()) for m in METALS}
    cuts = {v: [p.bbox() for p in l2n.shapes_of_net(net, W.regions[v], True).each()] for v in VIAS}
    # grid lines of each metal: cut edges from below and above, injection boxes, device metal
    lx = {m: set() for m in METALS}
    ly_ = {m: set() for m in METALS}
    for i, v in enumerate(STACK):
        if v not in VIAS:
            continue
        for b in cuts[v]:
            for m in (STACK[i - 1], STACK[i + 1]):
                lx[m] |= {b.left, b.right}; ly_[m] |= {b.bottom, b.top}
    for p in ports:
        for b in p["boxes"]:
            lx[p["layer"]] |= {int(round(b[0] / dbu)), int(round(b[2] / dbu))}
            ly_[p["layer"]] |= {int(round(b[1] / dbu)), int(round(b[3] / dbu))}
    mesh = Mesh()
    grids = {m: [] for m in METALS}
    for m in METALS:
        if not polys[m]:
            continue
        # the kit devices' own metal on this net, and its vertices as grid lines
        dev = dev_reg[m] & l2n.shapes_of_net(net, W.regions[m], True)
        for q in dev.each():
            for pt in q.each_point_hull():
                lx[m].add(pt.x); ly_[m].add(pt.y)
        xs_m, ys_m = np.array(sorted(lx[m]), dtype=np.int64), np.array(sorted(ly_[m]), dtype=np.int64)
        for q in polys[m]:
            g = Grid(m, q, dbu, xs_m, ys_m, dev)
            mesh.add_grid(g, rs[m])
            grids[m].append(g)

    def locate(m, x, y):
        """(grid, [(tile, its share)]) of the tiles of metal m whose closed box holds the point
        (one, or two or four on a grid line or corner, in equal shares), or (None, [])."""
        for g in grids[m]:
            if g.bbox.left <= x <= g.bbox.right and g.bbox.bottom <= y <= g.bbox.top:
                ts = g.tiles_at(x, y)
                if ts:
                    return g, [(t, 1.0 / len(ts)) for t in ts]
        return None, []

    def covered(m, b):
        """(grid, [(tile, share of the box's area)]) of the tiles of metal m under box b."""
        for g in grids[m]:
            if g.bbox.left <= b.left and g.bbox.right >= b.right and g.bbox.bottom <= b.bottom and g.bbox.top >= b.top:
                i0, i1 = bisect.bisect_left(g.xs, b.left), bisect.bisect_left(g.xs, b.right)
                j0, j1 = bisect.bisect_left(g.ys, b.bottom), bisect.bisect_left(g.ys, b.top)
                ts = [((i, j), g.dx[i] * g.dy[j]) for i in range(i0, i1) for j in range(j0, j1) if g.inside[i, j]]
                tot = sum(a for _, a in ts)
                if ts and abs(tot - b.area() * dbu * dbu) < 1e-9:
                    return g, [(t, a / tot) for t, a in ts]
        return None, []
    # a cut: a node of its own, joined to every tile it covers below and above by half its
    # resistance, shared among them by area (the grids of both metals hold its edges)
    for i, v in enumerate(STACK):
        if v not in VIAS:
            continue
        lo, hi = STACK[i - 1], STACK[i + 1]
        for b in cuts[v]:
            g0, t0 = covered(lo, b)
            g1, t1 = covered(hi, b)
            if g0 is None or g1 is None:
                continue     # a cut with metal on one side only carries nothing
            G = 2 / rv[v]
            c = mesh.new_node()
            mesh.add_links([g0.node[t] for t, _ in t0], [c] * len(t0), [G * f for _, f in t0])
            up = mesh.add_links([c] * len(t1), [g1.node[t] for t, _ in t1], [G * f for _, f in t1])
            dev = not (dev_reg[v] & kdb.Region(b)).is_empty()
            mesh.cuts.append((v, b, up, g0, g1, dev))
    # feeds, all at 0 V: a rail or strap across its width at each end, beyond the last tile
    # by half a tile (its neighbour continues it); any other pin at the tile under its text
    feeds, fed, done = [], set(), set()
    for pname, metal, pt in pins:
        g, ts = locate(metal, pt.x, pt.y)
        if g is None:
            continue
        bb = g.bbox
        spans = bb.left <= cbox.left and bb.right >= cbox.right
        if metal.startswith("TopMetal") or spans:
            fed.add(id(g))
            ends = [("left", 0), ("right", len(g.xs) - 2)] if spans or bb.width() >= bb.height() else \
                [("bottom", 0), ("top", len(g.ys) - 2)]
            for label, k in ends:
                if (id(g), label) in done:
                    continue
                done.add((id(g), label))
                f = mesh.new_node()
                if label in ("left", "right"):
                    jj = np.nonzero(g.inside[k, :])[0]
                    a_, G = g.node[k, jj], g.dy[jj] / (rs[metal] * g.dx[k] / 2)
                else:
                    ii = np.nonzero(g.inside[:, k])[0]
                    a_, G = g.node[ii, k], g.dx[ii] / (rs[metal] * g.dy[k] / 2)
                mesh.add_links(a_, np.full(len(a_), f), G)
                feeds.append(("%s %s@%s" % (pname, metal, label), {f}))
        elif (id(g), pt.x, pt.y) not in done:
            # a pin at its text: the tiles that touch it, shorted (a via landing there)
            done.add((id(g), pt.x, pt.y))
            f = mesh.new_node()
            mesh.add_links([g.node[t] for t, _ in ts], [f] * len(ts), [SHORT_S] * len(ts))
            feeds.append(("%s %s" % (pname, metal), {f}))
    fixed = set().union(*[f for _, f in feeds]) if feeds else set()
    mesh.finish()
    # injections: the device's current leaves the net over its boxes, by area
    inj = np.zeros((mesh.n, S))
    total_in = np.zeros(S)
    for p in ports:
        cur = -np.array(p["current_A"], dtype=float)        # into the device = out of the net
        tiles = []
        for b in p["boxes"]:
            x0, y0, x1, y1 = (int(round(v / dbu)) for v in b)
            for g in grids[p["layer"]]:
                if g.bbox.right < x0 or g.bbox.left > x1 or g.bbox.top < y0 or g.bbox.bottom > y1:
                    continue
                i0, i1 = bisect.bisect_left(g.xs, x0), bisect.bisect_left(g.xs, x1)
                j0, j1 = bisect.bisect_left(g.ys, y0), bisect.bisect_left(g.ys, y1)
                for i in range(i0, i1):
                    for j in range(j0, j1):
                        if g.inside[i, j]:
                            tiles.append((int(g.node[i, j]), g.dx[i] * g.dy[j]))
        if not tiles:
            die("%s: port %s (net %s) has no tile of %s under its boxes" % (cell_name, p["id"], name, p["layer"]), 1)
        area = sum(t[1] for t in tiles)
        for node, ar in tiles:
            inj[node] += cur * (ar / area)
        total_in += cur
    if not fixed:
        scale = max(1e-9, float(np.abs(np.array([p["current_A"] for p in ports])).max()))
        if np.abs(total_in).max() > KCL_TOL * scale + 1e-9:
            die("%s: net %s has no pin and its device currents do not balance (%.3g A left over)"
                % (cell_name, name, float(np.abs(total_in).max())), 1)
    V = solve(mesh, inj, fixed)
    I = mesh.G[:, None] * (V[mesh.A] - V[mesh.B])
    wires, pc = [], []
    off = 0
    for m in METALS:
        for g in grids[m]:
            for e in chords(g, I):
                e.update(net=name, rail=id(g) in fed, current_mA=e.pop("current_A") * 1e3,
                         limit_mA=wire_limit_mA(lim, m, e["width_um"]))
                (pc if e.pop("device") else wires).append(e)
    # via arrays: the cuts joining the same two polygons
    Ic = np.array([np.abs(I[up].sum(axis=0)) for _, _, up, _, _, _ in mesh.cuts]).reshape(len(mesh.cuts), S)
    arrays = {}
    for k, (v, b, _, g0, g1, dev) in enumerate(mesh.cuts):
        arrays.setdefault((v, id(g0), id(g1), dev), []).append(k)
    for (v, i0, i1, dev), ks in arrays.items():
        sub = Ic[ks]                       # cuts x states
        flat = int(np.argmax(sub))
        kk, st = divmod(flat, S)
        bb = kdb.Box()
        for k in ks:
            bb += mesh.cuts[k][1]
        e = dict(kind="via", layer=v, cuts=len(ks), net=name, state=int(st),
                 current_mA=float(sub[kk, st]) * 1e3, limit_mA=cut_lim[v],
                 array_mA=float(sub.sum(axis=0).max()) * 1e3,
                 rail=i0 in fed or i1 in fed,
                 box=[round(x * dbu, 3) for x in (bb.left, bb.bottom, bb.right, bb.top)])
        (pc if dev else wires).append(e)
    # what each feed supplies to the net, per state (A): the currents of the links leaving it
    feed_mA = {}
    for label, nodes in feeds:
        ina, inb = np.isin(mesh.A, list(nodes)), np.isin(mesh.B, list(nodes))
        sup = I[ina & ~inb].sum(axis=0) - I[inb & ~ina].sum(axis=0)
        feed_mA[label] = [round(float(x) * 1e3, 6) for x in sup]
    summary = {"tiles": mesh.n, "cuts": len(mesh.cuts), "fed_at": len(fixed), "ports": len(ports), "feeds_mA": feed_mA,
               "pins": sorted({p[0] for p in pins})}
    return wires, pc, summary


def describe(e):
    if e["kind"] == "wire":
        return "%s %s %.3f um wide, %.3f mA (limit %.3f) at %s, net %s" % (
            "rail" if e.get("rail") else "wire", e["layer"], e["width_um"], e["current_mA"], e["limit_mA"],
            ",".join("%g" % v for v in e["box"]), e["net"])
    if e["kind"] == "via":
        return "%s array of %d cut(s), %.3f mA in its worst cut (limit %.3f), %.3f mA in all, at %s, net %s" % (
            e["layer"], e["cuts"], e["current_mA"], e["limit_mA"], e["array_mA"],
            ",".join("%g" % v for v in e["box"]), e["net"])
    return "%s %s: %.3f mA (limit %.3f)" % (e["kind"], e["id"], e["current_mA"], e["limit_mA"])


def report_md(r):
    lim = r["limits"]
    lines = ["# %s: electromigration" % r["cell"], "",
             "Every wire, via array and contact against the kit's DC limits (%s; %s years at %g C), in the "
             "state that loads it most of %d states (%s). Generated by `make em` (flow/em_check.py)." % (
                 lim["source"], lim["lifetime_years"], lim["temperature_C"], len(r["states"]),
                 ", ".join(r["corners"]) or "-"), "",
             "Worst ratio: **%.3f** (%s)." % (r["ratio"], describe(r["worst"]) if r["worst"] else "no current"), "",
             "| group | items | over the limit | worst ratio |", "|---|---|---|---|"]
    for g, key in (("the cell's own wiring (rails aside)", "wiring"), ("rails and straps", "rail"),
                   ("devices (the kit's rating)", "device"), ("the kit PCells' own metal and contacts (apart)", "pcell")):
        w = r["worst_" + ("wiring" if key == "wiring" else key)]
        lines.append("| %s | %d | %d | %s |" % (g, r["counts"][key], r["over"][key], "%.3f" % w["ratio"] if w else "-"))
    lines += ["", "Worst first (wiring, rails and devices; at most 40 rows):", "",
              "| ratio | what | state |", "|---|---|---|"]
    judged = sorted(r["elements"] + r["devices"], key=lambda e: -e["ratio"])
    for e in judged[:40]:
        lines.append("| %.3f | %s | %s |" % (e["ratio"], describe(e), r["states"][e["state"]] if isinstance(e["state"], int) else e["state"]))
    lines += ["", "The kit PCells' own metal and contacts, apart (at most 15 rows):", "", "| ratio | what | state |", "|---|---|---|"]
    for e in r["pcell"][:15]:
        lines.append("| %.3f | %s | %s |" % (e["ratio"], describe(e), r["states"][e["state"]] if isinstance(e["state"], int) else e["state"]))
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--ports", required=True)
    ap.add_argument("--limits", required=True)
    ap.add_argument("--rules", required=True, help="build/rules.json (flow/rules.py): the sheet and cut resistances")
    ap.add_argument("--out", required=True)
    ap.add_argument("--md")
    a = ap.parse_args()
    check(a)


if __name__ == "__main__":
    main()
