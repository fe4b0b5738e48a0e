"""Write a damaged copy of a cell's GDS, for tests that a check catches the damage.

klayout -zz -rd gds=IN -rd out=OUT -rd cell=TOP -rd op=OP -r damage.py
  (or: $PYTHON_EXE damage.py gds=IN out=OUT cell=TOP op=OP)
  op=swap-labels:A,B     exchange the pin texts A and B (e.g. D and CK)
  op=move-label:A,DX,DY  move pin text A by DX,DY (um)
  op=add-box:L,D,X0,Y0,X1,Y1  draw a box on layer L/D (um), e.g. a wire too near another
  op=cut-box:L,D,X0,Y0,X1,Y1  erase a box from the top cell's own shapes on L/D (um): a cut wire
  op=cut-box:NAME,X0,Y0,X1,Y1 the same on the kit's layer NAME (TopMetal1, TopVia2 ...)
  op=squeeze:METAL,SPACE  (flattens) move one METAL shape towards its nearest neighbour of
                          another net until their gap is SPACE less two grid steps
  op=drop-via             (flattens) remove the only cut(s) joining one node: the first cut
                          of the stack, bottom up, whose removal splits a wiring net
  op=cut-inner            (flattens) cut the Metal1 of one inner node (a net with no pin
                          text) between two of its cuts, so that the node splits in two
  op=narrow:METAL,FRAC     (flattens) the longest rectangle of METAL that is not a rail across
                          the cell keeps FRAC of its width (centred) between the two cuts on
                          it that are farthest apart with no cut between them (a wire made
                          narrower where its current flows)
  op=short-rails          a Metal1 strap over the cell's full height near its left edge
  op=wrap                 not a damage: the cell placed once (R0, at the origin) in a new top
                          cell TOP_wrap that carries a copy of each of the cell's pin texts
                          at its place, so that the wrapper's pins are the cell's ports (the
                          layout side of a parent that instantiates the cell: damage class i)
  op=abut                 not a damage: the cell between its neighbours as rows place it, in a
                          new top cell TOP_abut (R0 and MY beside it, MX above and below it,
                          rails shared), so that a spacing kept for abutment is checked
Layer names (METAL) are the kit's (sg13g2.map). Prints one line saying what it damaged.
Exit 2, nothing written, when the damage cannot be made.
"""
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wiring  # noqa: E402
from wiring import kdb  # noqa: E402


def die(msg):
    sys.stderr.write("damage: " + msg + "\n")
    sys.exit(2)


def args():
    g = dict(globals())
    for a in sys.argv[1:]:
        k, _, v = a.partition("=")
        g[k] = v
    for k in ("gds", "out", "cell", "op"):
        if not g.get(k):
            die("usage: -rd gds=IN -rd out=OUT -rd cell=TOP -rd op=OP")
    return g


def layer(ly, name):
    drawn, _ = wiring.kit_layers()
    if name not in drawn:
        drawn = wiring.drawing_layers([name])
    return ly.layer(*drawn[name])


def text_shapes(ly, top):
    _, text = wiring.kit_layers()
    out = []
    for ld in text.values():
        li = ly.find_layer(*ld)
        if li is not None:
            out += [s for s in top.shapes(li).each() if s.is_text()]
    return out


def um(ly, v):
    return int(round(float(v) / ly.dbu))


def flat(ly, top):
    top.flatten(-1, True)
    return top


def swap_labels(ly, top, arg):
    a, b = arg.split(",")
    names = {s.text_string: s for s in text_shapes(ly, top)}
    if a not in names or b not in names:
        die(f"labels {a},{b} not both present")
    ta, tb = names[a].text, names[b].text
    names[a].text = kdb.Text(b, ta.trans)
    names[b].text = kdb.Text(a, tb.trans)
    return f"labels {a} and {b} swapped"


def move_label(ly, top, arg):
    a, dx, dy = arg.split(",")
    names = {s.text_string: s for s in text_shapes(ly, top)}
    if a not in names:
        die(f"label {a} not present")
    t = names[a].text
    names[a].text = kdb.Text(a, kdb.Trans(t.trans.disp + kdb.Vector(um(ly, dx), um(ly, dy))))
    return f"label {a} moved by {dx},{dy} um"


def add_box(ly, top, arg):
    lay, dt, *xy = arg.split(",")
    top.shapes(ly.layer(int(lay), int(dt))).insert(kdb.DBox(*[float(v) for v in xy]))
    return f"box {','.join(xy)} um added on {lay}/{dt}"


def cut_box(ly, top, arg):
    parts = arg.split(",")
    if parts[0].isdigit():   # L,D,X0,Y0,X1,Y1
        lay, dt, *xy = parts
        li = ly.find_layer(int(lay), int(dt))
    else:                    # NAME,X0,Y0,X1,Y1: the kit's layer by name
        name, *xy = parts
        lay, dt = name, "drawing"
        li = layer(ly, name)
    if li is None:
        die(f"no layer {lay}/{dt}")
    box = kdb.DBox(*[float(v) for v in xy]).to_itype(ly.dbu)
    before = kdb.Region(top.shapes(li))
    after = before - kdb.Region(box)
    if (before ^ after).is_empty():
        die(f"nothing on {lay}/{dt} inside the cut box")
    top.shapes(li).clear()
    top.shapes(li).insert(after)
    return f"box {','.join(xy)} um cut from {lay}/{dt}"


def squeeze(ly, top, arg):
    """The pair of facing edges of different polygons with the smallest gap at or above SPACE
    (sorted, so the choice is fixed): the shape that holds the second edge moves towards the
    first until the gap is SPACE - 2 grid steps."""
    metal, space = arg.split(",")
    flat(ly, top)
    li = layer(ly, metal)
    space = um(ly, space)
    grid = um(ly, 0.005)
    target = space - 2 * grid
    merged = kdb.Region(top.shapes(li)).merged()
    # any gap up to a few tracks: a filler's nearest pair is its bias line and a rail
    pairs = merged.space_check(space + um(ly, 5.0), False, kdb.Metrics.Projection)
    cands = []
    for ep in pairs.each():
        d = ep.distance()
        if d < space:
            die(f"{metal} already has a gap of {d * ly.dbu:.3f} um, below {space * ly.dbu:.3f}")
        e1, e2 = ep.first, ep.second
        if not ((e1.dx() == 0 and e2.dx() == 0) or (e1.dy() == 0 and e2.dy() == 0)):
            continue
        cands.append((d, min(e1.p1.x, e1.p2.x), min(e1.p1.y, e1.p2.y), e1, e2))
    cands.sort(key=lambda c: c[:3])
    shapes = [s for s in top.shapes(li).each() if s.is_box() or s.is_polygon() or s.is_path()]
    for d, _x, _y, e1, e2 in cands:
        for fixed, moving in ((e1, e2), (e2, e1)):
            mid = kdb.Point((moving.p1.x + moving.p2.x) // 2, (moving.p1.y + moving.p2.y) // 2)
            owner = [s for s in shapes if s.polygon.sized(1).inside(mid) and
                     not s.polygon.sized(1).inside(kdb.Point((fixed.p1.x + fixed.p2.x) // 2,
                                                             (fixed.p1.y + fixed.p2.y) // 2))]
            if not owner:
                continue
            if moving.dx() == 0:
                v = kdb.Vector((d - target) * (1 if fixed.p1.x > moving.p1.x else -1), 0)
            else:
                v = kdb.Vector(0, (d - target) * (1 if fixed.p1.y > moving.p1.y else -1))
            s = owner[0]
            s.transform(kdb.Trans(v))
            return (f"{metal} shape at {s.bbox().to_dtype(ly.dbu)} moved by {v.x * ly.dbu:.3f},{v.y * ly.dbu:.3f} um: "
                    f"gap {d * ly.dbu:.3f} -> {target * ly.dbu:.3f} um")
    die(f"no pair of facing {metal} edges within {space * ly.dbu + 5.0:.3f} um")


def cut_groups(ly, top, cut, lower, upper):
    """The cuts of one layer grouped by the pair of (lower, upper) polygons they join."""
    lo = kdb.Region(top.shapes(layer(ly, lower))).merged()
    hi = kdb.Region(top.shapes(layer(ly, upper))).merged()
    lo_p, hi_p = list(lo.each()), list(hi.each())
    groups = {}
    for s in top.shapes(layer(ly, cut)).each():
        c = s.bbox().center()
        a = next((i for i, p in enumerate(lo_p) if p.inside(c)), None)
        b = next((i for i, p in enumerate(hi_p) if p.inside(c)), None)
        if a is not None and b is not None:
            groups.setdefault((a, b), []).append(s)
    return sorted(groups.values(), key=lambda g: (len(g), min(s.bbox().left for s in g), min(s.bbox().bottom for s in g)))


def splits(ly, top, before, edit):
    """Apply edit() to a copy of the layout; True when the wiring then joins more separate
    groups of device terminals (or, in a cell without devices, holds more nets)."""
    probe = ly.dup()
    edit(probe, probe.cell(top.name))
    return measure(probe, probe.cell(top.name)) > before


def measure(ly, top):
    w = wiring.Wiring(ly, top)
    return w.terminal_groups() or w.net_count()


def drop_via(ly, top, _arg):
    flat(ly, top)
    before = measure(ly, top)
    stack = wiring.STACK
    for i in range(1, len(stack) - 1, 2):
        lower, cut, upper = stack[i - 1], stack[i], stack[i + 1]
        for group in cut_groups(ly, top, cut, lower, upper):
            boxes = [s.bbox() for s in group]

            def edit(lay, cell, boxes=boxes, cut=cut):
                shapes = cell.shapes(layer(lay, cut))
                for s in [s for s in shapes.each() if s.bbox() in boxes]:
                    shapes.erase(s)
            if splits(ly, top, before, edit):
                edit(ly, top)
                where = boxes[0].to_dtype(ly.dbu)
                return f"{len(boxes)} {cut} cut(s) removed, the only one(s) joining {lower} and {upper} at {where}"
    # A cell whose wiring has no lone via (a tap): the contacts under one Metal1 polygon
    # that are its only way down to one diffusion.
    for group in cut_groups(ly, top, "Cont", "Activ", "Metal1"):
        where, n = group[0].bbox().to_dtype(ly.dbu), len(group)
        boxes = [s.bbox() for s in group]
        shapes = top.shapes(layer(ly, "Cont"))
        for s in [s for s in shapes.each() if s.bbox() in boxes]:
            shapes.erase(s)
        return f"{n} Cont cut(s) removed, the only one(s) joining Activ and Metal1 at {where}"
    die("no cut whose removal splits a node (no lone via, no contact)")


def cut_inner(ly, top, _arg):
    """Inner nodes are the wiring nets with no pin text. Each of their Metal1 polygons, then
    Metal2, lowest first, is cut across its long axis halfway between two of the cuts that
    land on it (or at its middle); the first cut that splits the node is kept."""
    flat(ly, top)
    w = wiring.Wiring(ly, top)
    labelled = {key for _n, _m, key in w.labels() if key is not None}
    before = measure(ly, top)
    half = um(ly, 0.1)
    for metal, cut_layers in (("Metal1", ("Via1",)), ("Metal2", ("Via1", "Via2"))):
        cuts = kdb.Region()
        for c in cut_layers:
            cuts += kdb.Region(top.shapes(layer(ly, c)))
        polys = []
        for net in w.nets():
            if net.cluster_id not in labelled:
                polys += [(p.bbox().bottom, p.bbox().left, p) for p in w.shapes(net, metal).merged().each()]
        for _b, _l, p in sorted(polys, key=lambda t: (t[0], t[1])):
            bb = p.bbox()
            along_x = bb.width() >= bb.height()
            at = sorted({(c.bbox().center().x if along_x else c.bbox().center().y)
                         for c in cuts.interacting(kdb.Region(p)).each()})
            spots = [(a + b) // 2 for a, b in zip(at, at[1:])] + [(bb.center().x if along_x else bb.center().y)]
            for v in spots:
                box = (kdb.Box(v - half, bb.bottom, v + half, bb.top) if along_x
                       else kdb.Box(bb.left, v - half, bb.right, v + half))

                def edit(lay, cell, box=box, metal=metal):
                    li = layer(lay, metal)
                    r = kdb.Region(cell.shapes(li)) - kdb.Region(box)
                    cell.shapes(li).clear()
                    cell.shapes(li).insert(r)
                if splits(ly, top, before, edit):
                    edit(ly, top)
                    return f"inner node's {metal} cut at {box.to_dtype(ly.dbu)}"
    die("no inner node whose Metal1 or Metal2 can be cut in two (every net is a pin)")


def narrow(ly, top, arg):
    metal, _, frac = arg.partition(",")
    try:
        frac = float(frac)
    except ValueError:
        die("narrow:METAL,FRAC needs a fraction")
    if not 0 < frac < 1:
        die("narrow: FRAC must lie between 0 and 1")
    flat(ly, top)
    li = layer(ly, metal)
    cbox = top.bbox()
    below = {"Metal1": ("Via1",), "Metal2": ("Via1", "Via2"), "Metal3": ("Via2", "Via3"), "Metal4": ("Via3", "Via4")}
    if metal not in below:
        die(f"narrow: no cut layers known for {metal}")
    cuts = kdb.Region()
    for c in below[metal]:
        cuts += kdb.Region(top.shapes(layer(ly, c)))
    rects = []
    for p in kdb.Region(top.shapes(li)).merged().each():
        bb = p.bbox()
        if not p.is_box() or (bb.left <= cbox.left and bb.right >= cbox.right):
            continue
        along_x = bb.width() >= bb.height()
        at = sorted({(c.bbox().center().x if along_x else c.bbox().center().y)
                     for c in cuts.interacting(kdb.Region(p)).each()})
        half = max([c.bbox().width() for c in cuts.interacting(kdb.Region(p)).each()] or [0])
        gaps = [(b - a, a, b) for a, b in zip(at, at[1:]) if b - a > 2 * half]
        if gaps:
            g = max(gaps)
            rects.append((-g[0], bb.bottom, bb.left, bb, along_x, g[1] + half, g[2] - half))
    if not rects:
        die(f"no {metal} rectangle with two cuts on it")
    _g, _b, _l, bb, along_x, a, b = sorted(rects, key=lambda t: t[:3])[0]
    w = bb.height() if along_x else bb.width()
    keep = max(1, int(round(w * frac / 2)))
    mid = bb.center().y if along_x else bb.center().x
    if along_x:
        band, rest = kdb.Box(a, bb.bottom, b, bb.top), kdb.Box(a, mid - keep, b, mid + keep)
    else:
        band, rest = kdb.Box(bb.left, a, bb.right, b), kdb.Box(mid - keep, a, mid + keep, b)
    r = (kdb.Region(top.shapes(li)) - kdb.Region(band)) + kdb.Region(rest)
    top.shapes(li).clear()
    top.shapes(li).insert(r.merged())
    return f"{metal} {band.to_dtype(ly.dbu)} narrowed to {frac:g} of its width"


def short_rails(ly, top, _arg):
    bb = top.dbbox()
    # one Metal1 wire of the template's width on the first site's track, across every rail
    t = json.load(open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tech", "template.json")))
    x = bb.left + t["site_width_um"] / 2
    w = t["m1_width_um"] if "m1_width_um" in t else t["site_width_um"] / 2
    box = kdb.DBox(x - w / 2, bb.bottom, x + w / 2, bb.top)
    top.shapes(layer(ly, "Metal1")).insert(box)
    return f"Metal1 strap {box} across the rails"


def abut(ly, top, _arg):
    bb = top.bbox()
    w, h = bb.width(), bb.height()
    cluster = ly.create_cell(top.name + "_abut")
    for t in (kdb.Trans(0, False, 0, 0),            # the cell
              kdb.Trans(0, False, w, 0),            # R0 beside it
              kdb.Trans(2, True, 0, 0),             # MY beside it, on the left (x -> -x)
              kdb.Trans(0, True, 0, 0),             # MX below, the VEE rail shared (y -> -y)
              kdb.Trans(0, True, 0, 2 * h)):        # MX above, the GND rail shared
        cluster.insert(kdb.CellInstArray(top.cell_index(), t))
    return f"{top.name} abutted on four sides in {cluster.name}"


def wrap(ly, top, _arg):
    texts = text_shapes(ly, top)
    if not texts:
        die("no pin text to carry up to a wrapper")
    w = ly.create_cell(top.name + "_wrap")
    w.insert(kdb.CellInstArray(top.cell_index(), kdb.Trans()))
    for s in texts:
        w.shapes(s.layer).insert(s.text)
    return f"{top.name} placed once in {w.name} with its {len(texts)} pin texts"


OPS = {"swap-labels": swap_labels, "move-label": move_label, "add-box": add_box, "cut-box": cut_box,
       "squeeze": squeeze, "drop-via": drop_via, "cut-inner": cut_inner, "short-rails": short_rails,
       "narrow": narrow,
       "abut": abut, "wrap": wrap}


def main():
    g = args()
    ly = kdb.Layout()
    ly.read(g["gds"])
    top = ly.cell(g["cell"])
    if top is None:
        die(f"no cell {g['cell']} in {g['gds']}")
    kind, _, arg = g["op"].partition(":")
    if kind not in OPS:
        die(f"unknown op {kind}")
    try:
        what = OPS[kind](ly, top, arg)
    except wiring.WiringError as e:
        die(str(e))
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(g["out"] + ".tmp", opt)
    os.replace(g["out"] + ".tmp", g["out"])
    print(f"damage: {g['cell']}: {what}")


main()
