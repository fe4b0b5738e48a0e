#!/usr/bin/env python3
"""Sign-off: no cell of ours is a copy of a kit cell ("XOR against the kit").

usage: kit_xor.py OUT.json GDS[:TOPCELL] ...          (run with $PYTHON_EXE, which has klayout)
       kit_xor.py OUT.json --build BUILD_DIR CELL ... (BUILD_DIR/cells/CELL/CELL.gds, top cell CELL)

Each of our cells is flattened; so is every cell (top cells and sub-cells) of the kit's
libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds and libs.ref/sg13g2_io/gds/sg13g2_io.gds
under $PDK_ROOT/ihp-sg13g2. The layers Activ, GatPoly and Metal1 (drawing) are looked up
by name in the kit's KLayout layer properties (libs.tech/klayout/tech/sg13g2.lyp). Each kit
cell is put in the orientations R0, MX, MY, R180, and both sides are moved so the lower-left
corner of the bounding box of the union of the three layers sits at the origin. A pair
matches when the XOR of all three layers is empty.

Pre-filter (a proof of a non-empty XOR, never a guess): the four orientations keep the
bounding-box width and height and each layer's merged area, so when the union bbox size or
any layer's merged area differs, every orientation's XOR is non-empty. Every other pair and
orientation gets the full XOR. A cell of ours with nothing on the three layers cannot be
judged and stops the check (exit 2).

Exit 0: no match; 1: at least one of our cells matches a kit cell (named with the
orientation); 2: the check could not run (a missing, empty, cut-short or garbled GDS among
them). OUT.json is removed first and written whole at the end: a run that stops leaves none.
"""
import json
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wiring  # noqa: E402

LAYER_NAMES = ("Activ", "GatPoly", "Metal1")
KIT_GDS = (("sg13g2_stdcell", "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"),
           ("sg13g2_io", "libs.ref/sg13g2_io/gds/sg13g2_io.gds"))
# LEF/DEF orientation name -> KLayout transformation (M0: y -> -y, M90: x -> -x).
ORIENTS = (("R0", db.Trans.R0), ("MX", db.Trans.M0), ("MY", db.Trans.M90), ("R180", db.Trans.R180))


def fail(msg, code=2):
    sys.stderr.write(f"kit_xor: {msg}\n")
    sys.exit(code)


def kit_layers(kit):
    """Layer/datatype of each name in LAYER_NAMES, from the kit's .lyp (NAME.drawing -> L/D)."""
    try:
        return wiring.drawing_layers(LAYER_NAMES, os.path.join(kit, "libs.tech", "klayout"))
    except wiring.WiringError as e:
        fail(str(e))


class Flat:
    """The three layers of one flattened cell, merged, plus what the pre-filter needs."""

    def __init__(self, layout, cell, lnums):
        self.regions = []
        for ln in lnums:
            li = layout.find_layer(*ln)
            r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
            r.merge()
            self.regions.append(r)
        box = db.Box()
        for r in self.regions:
            box += r.bbox()
        self.bbox = box
        self.empty = box.empty()
        self.areas = tuple(r.area() for r in self.regions)
        self.size = (0, 0) if self.empty else (box.width(), box.height())

    def signature(self):
        return (self.size, self.areas)

    def normalised(self, trans):
        """The regions under trans, then moved so the union bbox's lower-left is at the origin."""
        regs = [r.transformed(trans) for r in self.regions]
        if self.empty:
            return regs
        box = db.Box()
        for r in regs:
            box += r.bbox()
        shift = db.Trans(-box.left, -box.bottom)
        return [r.transformed(shift) for r in regs]


def load(path, dbu_ref=None):
    if not os.path.isfile(path):
        fail(f"no layout {path}")
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # noqa: BLE001 - any reader error means we cannot run
        fail(f"cannot read {path}: {str(e).splitlines()[0]}")
    if dbu_ref is not None and abs(ly.dbu - dbu_ref) > 1e-12:
        fail(f"{path}: database unit {ly.dbu} differs from the kit's {dbu_ref}")
    return ly


def parse_args(argv):
    if len(argv) < 2:
        fail("usage: kit_xor.py OUT.json GDS[:TOPCELL] ... | kit_xor.py OUT.json --build BUILD_DIR CELL ...")
    out, rest = argv[0], argv[1:]
    ours = []
    if rest[0] == "--build":
        if len(rest) < 3:
            fail("usage: kit_xor.py OUT.json --build BUILD_DIR CELL ...")
        for c in rest[2:]:
            ours.append((os.path.join(rest[1], "cells", c, c + ".gds"), c))
    else:
        for a in rest:
            path, top = a, None
            if ":" in a and not os.path.isfile(a):
                path, top = a.rsplit(":", 1)
            ours.append((path, top))
    return out, ours


def main():
    out, ours = parse_args(sys.argv[1:])
    # this run's verdict or none: a run that stops (exit 2) leaves no earlier run's PASS behind
    if os.path.exists(out):
        os.remove(out)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    layers = kit_layers(kit)
    lnums = [layers[n] for n in LAYER_NAMES]

    # The kit side: every cell of both libraries, flattened, in name order.
    kit_cells, dbu = [], None
    for lib, rel in KIT_GDS:
        ly = load(os.path.join(kit, rel))
        if dbu is None:
            dbu = ly.dbu
        elif abs(ly.dbu - dbu) > 1e-12:
            fail(f"{rel}: database unit {ly.dbu} differs from {dbu}")
        for cell in sorted(ly.each_cell(), key=lambda c: c.name):
            kit_cells.append((lib, cell.name, Flat(ly, cell, lnums)))
    by_sig = {}
    for k in kit_cells:
        by_sig.setdefault(k[2].signature(), []).append(k)
    oriented = {}  # (lib, name) -> [(orient, regions)], made only for kit cells the pre-filter keeps

    results, any_match = [], False
    n_orient = len(ORIENTS)
    for path, top in ours:
        ly = load(path, dbu)
        if top is None:
            tops = ly.top_cells()
            if len(tops) != 1:
                fail(f"{path}: {len(tops)} top cells; name one as GDS:TOPCELL")
            top = tops[0].name
        cell = ly.cell(top)
        if cell is None:
            fail(f"no cell {top} in {path}")
        mine = Flat(ly, cell, lnums)
        if mine.empty:
            fail(f"{top}: nothing on {', '.join(LAYER_NAMES)}; it cannot be compared")
        my_regs = mine.normalised(db.Trans.R0)
        full, matches = 0, []
        for lib, name, flat in by_sig.get(mine.signature(), []):
            key = (lib, name)
            if key not in oriented:
                oriented[key] = [(o, flat.normalised(db.Trans(t))) for o, t in ORIENTS]
            for orient, regs in oriented[key]:
                full += 1
                if all((a ^ b).is_empty() for a, b in zip(my_regs, regs)):
                    matches.append({"kit_library": lib, "kit_cell": name, "orientation": orient})
        compared = len(kit_cells) * n_orient
        any_match = any_match or bool(matches)
        results.append({"cell": top, "gds": path, "compared": compared, "full_xor": full,
                        "matches": matches})
        line = f"{top}: {len(kit_cells)} kit cells x {n_orient} orientations = {compared} compared, {full} full XOR"
        if matches:
            line += ", MATCH " + ", ".join(f"{m['kit_library']}/{m['kit_cell']} {m['orientation']}"
                                           for m in matches)
        else:
            line += ", no match"
        print(line)

    total = {"cells": len(results), "compared": sum(r["compared"] for r in results),
             "full_xor": sum(r["full_xor"] for r in results),
             "matches": sum(len(r["matches"]) for r in results)}
    doc = {"layers": {n: f"{layers[n][0]}/{layers[n][1]}" for n in LAYER_NAMES},
           "kit_libraries": [lib for lib, _ in KIT_GDS], "kit_cells": len(kit_cells),
           "kit_cells_empty": sorted(f"{lib}/{name}" for lib, name, flat in kit_cells if flat.empty),
           "orientations": [o for o, _ in ORIENTS], "cells": results, "total": total,
           "result": "FAIL" if any_match else "PASS"}
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        json.dump(doc, f, indent=1)
        f.write("\n")
    os.replace(out + ".tmp", out)
    print(f"total: {total['cells']} cells, {total['compared']} compared, {total['full_xor']} full XOR, "
          f"{total['matches']} match(es): {doc['result']}")
    sys.exit(1 if any_match else 0)


main()
