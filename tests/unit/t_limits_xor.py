#!/usr/bin/env python3
"""The XOR against the kit (flow/klayout/kit_xor.py; docs/specification.md, Checks) at its limit: a cell is a kit
cell's copy when the XOR of Activ, GatPoly and Metal1 is empty (area 0, the limit, fails the
gate) and not one when it holds one database unit (1 nm x 1 nm) more (passes). Cases, each a
copy of the kit's sg13g2_inv_1 written under the work folder: the copy itself (fails, naming
sg13g2_inv_1 in R0, the orientation it was copied in); the copy
with a 1 x 1 dbu square of Metal1 moved from inside a wire to free space (same areas and box:
the full XOR has to find the 2 dbu2, passes: the other two layers match); the copy with a
1 x 1 dbu square added on Metal1, on Activ alone and on GatPoly alone (each passes: one layer
differs while the other two match); the copy beside a cell of ours (the run fails: one cell
matches while the other does not). Then again with the comparison reversed in a copy
(tests/cases/limits/xor.patch, a deliberate test bug), where the cases must give the wrong
verdict (tests/limits.py). Needs the kit ($PDK_ROOT) and klayout's Python ($PYTHON_EXE)."""
import json
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import limits  # noqa: E402
from testlib import BUILD  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
STD = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
OURS = "ecl_dlatch_lo"

# a copy of a kit cell, flattened and renamed; op: copy | move1 (a 1 x 1 dbu square of Metal1
# moved from inside a wire to free space) | add1 (one added)
MAKE = r'''
import sys
import klayout.db as db
src, cell, op, out, name = sys.argv[1:6]
ly = db.Layout(); ly.read(src)
new = db.Layout(); new.dbu = ly.dbu
top = new.create_cell(name)
top.copy_tree(ly.cell(cell))
top.flatten(True)
for ci in [x.cell_index() for x in new.each_cell() if x.cell_index() != top.cell_index()]:
    new.delete_cell(ci)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}   # the kit's layer map (sg13g2.map)
if ":" in op:
    # one layer alone changed: a 1 x 1 dbu square of it added in its free space inside the box
    # (add1:L), or moved there from inside one of its shapes (move1:L: the same area and box,
    # so only the full XOR can see it)
    kind, name = op.split(":")
    lay = new.layer(*LAYERS[name])
    reg = db.Region(top.shapes(lay)); reg.merge()
    box = db.Box()
    for l in LAYERS.values():
        box += db.Region(top.shapes(new.layer(*l))).bbox()
    free = (db.Region(box) - reg.sized(3)).sized(-3)
    p = min(pt for poly in free.each() for pt in poly.each_point_hull())
    add = db.Box(p.x, p.y, p.x + 1, p.y + 1)
    assert box.contains(add.p1) and box.contains(add.p2) and (reg & db.Region(add)).is_empty()
    area = reg.area()
    grown = reg + db.Region(add)
    if kind == "move1":
        q = min(pt for poly in reg.sized(-3).each() for pt in poly.each_point_hull())
        cut = db.Box(q.x, q.y, q.x + 1, q.y + 1)
        assert (db.Region(cut) - reg).is_empty()
        grown -= db.Region(cut)
    grown.merge()
    assert grown.area() == area + (0 if kind == "move1" else 1), (grown.area(), area)
    top.shapes(lay).clear()
    top.shapes(lay).insert(grown)
elif op in ("move1", "add1"):
    m1 = new.layer(8, 0)
    metal = db.Region(top.shapes(m1)); metal.merge()
    box = db.Box()
    for l in (new.layer(1, 0), new.layer(5, 0), m1):
        box += db.Region(top.shapes(l)).bbox()
    free = (db.Region(box) - metal.sized(3)).sized(-3)
    # a corner of the free space shrunk by 3 dbu: 3 dbu from any Metal1 and inside the box
    p = min(pt for poly in free.each() for pt in poly.each_point_hull())
    add = db.Box(p.x, p.y, p.x + 1, p.y + 1)
    assert box.contains(add.p1) and box.contains(add.p2) and (metal & db.Region(add)).is_empty()
    area = metal.area()
    metal += db.Region(add)
    if op == "move1":
        inner = metal.sized(-3)
        q = min(pt for poly in inner.each() for pt in poly.each_point_hull())   # 3 dbu inside a wire
        cut = db.Box(q.x, q.y, q.x + 1, q.y + 1)
        assert (db.Region(cut) - metal).is_empty()
        metal -= db.Region(cut)
    metal.merge()
    assert metal.area() == area + (0 if op == "move1" else 1), (metal.area(), area)
    top.shapes(m1).clear()
    top.shapes(m1).insert(metal)
new.write(out)
'''


def cases(tree, work):
    mk = os.path.join(work, "mk.py")
    open(mk, "w").write(MAKE)
    gds = {}
    for op in ("copy", "move1", "add1", "add1:Activ", "add1:GatPoly", "move1:Activ", "move1:GatPoly"):
        tag = op.replace(":", "_")
        gds[op] = os.path.join(work, "ecl_inv_%s.gds" % tag)
        p = subprocess.run([PYTHON_EXE, mk, STD, "sg13g2_inv_1", op, gds[op], "ecl_inv_" + tag], capture_output=True, text=True)
        if p.returncode:
            raise SystemExit("cannot make the copy %s: %s" % (op, (p.stdout + p.stderr)[-400:]))

    full = {}

    def xor(name, *args):
        out = os.path.join(work, name + ".json")
        p = subprocess.run([PYTHON_EXE, os.path.join(tree, "flow", "klayout", "kit_xor.py"), out] + list(args),
                           capture_output=True, text=True)
        if p.returncode not in (0, 1):
            raise SystemExit("kit_xor exited %d: %s" % (p.returncode, (p.stdout + p.stderr)[-400:]))
        d = json.load(open(out))
        full[name] = sum(c["full_xor"] for c in d["cells"])
        # the verdict: passed (exit 0), or failed naming each copy's kit cell as it was copied (R0)
        named = all(("sg13g2_inv_1", "R0") in [(m["kit_cell"], m["orientation"]) for m in c["matches"]]
                    for c in d["cells"] if c["cell"] == "ecl_inv_copy")
        return p.returncode == 0 or not named, "exit %d; %s" % (p.returncode, "; ".join(
            "%s: %d full XOR, matches %s" % (c["cell"], c["full_xor"],
                                             [m["kit_cell"] + " " + m["orientation"] for m in c["matches"]] or "none")
            for c in d["cells"]))
    ours = os.path.join(BUILD, "cells", OURS, OURS + ".gds")
    if not os.path.isfile(ours):
        raise SystemExit("no %s (run make first)" % ours)
    out = [("xor: a copy of sg13g2_inv_1 (XOR area 0), flagged in R0 as it was copied", False) +
           xor("copy", gds["copy"]),
           ("xor: the copy with 1 dbu2 of Metal1 moved (XOR 2 dbu2 on Metal1, the others equal)", True) +
           xor("move1", gds["move1"]),
           ("xor: the copy with 1 dbu2 of Metal1 added", True) + xor("add1", gds["add1"]),
           # one layer bad, the other two equal to the kit's: each layer is judged on its own
           ("xor: the copy with 1 dbu2 of Activ added (GatPoly and Metal1 equal)", True) +
           xor("add1_Activ", gds["add1:Activ"]),
           ("xor: the copy with 1 dbu2 of GatPoly added (Activ and Metal1 equal)", True) +
           xor("add1_GatPoly", gds["add1:GatPoly"]),
           ("xor: the copy with 1 dbu2 of Activ moved (the same areas and box; GatPoly and Metal1 equal)", True) +
           xor("move1_Activ", gds["move1:Activ"]),
           ("xor: the copy with 1 dbu2 of GatPoly moved (the same areas and box; Activ and Metal1 equal)", True) +
           xor("move1_GatPoly", gds["move1:GatPoly"]),
           ("xor: the copy beside %s (one cell matches, one does not)" % OURS, False) +
           xor("pair", ours + ":" + OURS, gds["copy"])]
    # the moved square leaves the areas and the box as they were: the pre-filter cannot rule the
    # kit cell out, and the full XOR (all four orientations) judged it
    for k in ("move1", "move1_Activ", "move1_GatPoly"):
        out.append(("xor: the copy %s went through the full XOR" % k, True, full[k] >= 4, "%d full XOR" % full[k]))
    return out


PLANTED = [("xor.patch", ["xor: a copy of sg13g2_inv_1 (XOR area 0), flagged in R0 as it was copied",
                          "xor: the copy with 1 dbu2 of Metal1 moved (XOR 2 dbu2 on Metal1, the others equal)",
                          "xor: the copy with 1 dbu2 of Activ moved (the same areas and box; GatPoly and Metal1 equal)",
                          "xor: the copy with 1 dbu2 of GatPoly moved (the same areas and box; Activ and Metal1 equal)"])]

if __name__ == "__main__":
    limits.run(__file__, cases, PLANTED)
