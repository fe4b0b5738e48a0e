#!/usr/bin/env python3
"""The kit's DRC on every laid-out cell in one run: each cell alone, far from the others.

usage: drc_batch.py RUN_DIR RULES.json CELL=GDS [CELL=GDS ...]   (run with $PYTHON_EXE)

The kit's deck costs about 14 s a run before it looks at a shape (the main and the maximal
deck each start KLayout and build their rule set): run once per cell, that was most of
the time the library's DRC took. Here every cell's GDS is placed in one layout, each
alone in a column with a gap between neighbours of twice the kit's longest reach between
unrelated shapes (the latch-up rules LU.a/LU.b, a device's distance to its tap: a cell
never borrows another's tap), and the full deck (flow/drc.py, --no_density) runs once.
Each cell's tree is copied whole, so every cell of the layout has one owner; the deck
reports a marker in the cell it found it in, and the marker belongs to that cell's owner
(one in the layout's top, to the cell whose box grown by half the gap holds it). Each cell
gets drc.json beside its GDS, in flow/drc.py's format, and RUN_DIR/drc_batch.json sums them
up, written last. Every one of them is removed before the run: a run that fails or is
stopped leaves none, never the previous run's. A marker no cell holds fails the run. Exit 0
when every cell is clean, 1 on violations, 2 when it cannot run (no verdict written).
"""
import json
import os
import subprocess
import sys


HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "sim"))
import verdict  # noqa: E402  (verdict files: removed first, written atomically)


def cell_verdict(gds):
    """A cell's drc.json, beside its GDS."""
    return os.path.join(os.path.dirname(os.path.abspath(gds)), "drc.json")


def fail(msg, code=2):
    sys.stderr.write(f"drc_batch: {msg}\n")
    sys.exit(code)


def main():
    if len(sys.argv) < 4:
        fail("usage: drc_batch.py RUN_DIR RULES.json CELL=GDS [CELL=GDS ...]")
    run_dir, rules_path = sys.argv[1], sys.argv[2]
    pairs = [a.partition("=")[::2] for a in sys.argv[3:]]
    # every verdict this run gives is its own: the earlier run's are gone before anything can
    # fail (a cell whose file is missing afterwards reads as not checked, never as clean)
    verdict.remove(os.path.join(run_dir, "drc_batch.json"), os.path.join(run_dir, "drc_deck.json"),
                   *[cell_verdict(gds) for cell, gds in pairs if cell and gds])
    for cell, gds in pairs:
        if not cell or not gds or not os.path.isfile(gds):
            fail(f"no layout for {cell}={gds!r}")
    try:
        rules = json.load(open(rules_path))["drc_rules"]
        gap_um = 2 * max(float(rules["LU_a"]), float(rules["LU_b"]))
    except (OSError, ValueError, KeyError) as e:
        fail(f"cannot read LU.a/LU.b from {rules_path}: {e}")
    import klayout.db as kdb
    import klayout.rdb as rdb
    os.makedirs(run_dir, exist_ok=True)
    # Each cell's tree copied in whole: a sub-cell of the same name in two GDS files (a PCell
    # variant, a composed cell's slice) becomes two cells, so every cell of the layout has one owner.
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("drc_batch")
    gap = int(round(gap_um / ly.dbu))
    boxes, owner, y = {}, {}, 0
    for cell, gds in pairs:
        src = kdb.Layout()
        try:
            src.read(gds)
        except RuntimeError as e:  # an empty, cut-short or garbled file: no layout to check
            fail(f"cannot read {gds}: {str(e).splitlines()[0]}")
        if src.cell(cell) is None:
            fail(f"{cell}: no cell of that name in {gds}")
        if abs(src.dbu - ly.dbu) > 1e-12:
            fail(f"{gds}: database unit {src.dbu}, not {ly.dbu}")
        c = ly.create_cell(cell)
        c.copy_tree(src.cell(cell))
        for ci in [c.cell_index()] + list(c.called_cells()):
            owner[ly.cell(ci).name] = cell
        b = c.bbox()
        t = kdb.Trans(-b.left, y - b.bottom)
        top.insert(kdb.CellInstArray(c.cell_index(), t))
        boxes[cell] = b.transformed(t).enlarged(gap // 2, gap // 2)
        y += b.height() + gap
    spread = os.path.join(run_dir, "drc_batch.gds")
    ly.write(spread)
    deck_out = os.path.join(run_dir, "drc_deck.json")
    p = subprocess.run([sys.executable, os.path.join(HERE, "drc.py"), spread, "drc_batch", os.path.join(run_dir, "run"),
                        deck_out], check=False)
    if p.returncode not in (0, 1) or not os.path.isfile(deck_out):
        fail("the kit's deck did not finish (exit %d; see %s/run/drc.log)" % (p.returncode, run_dir))
    db = rdb.ReportDatabase("")
    reports = [f for f in os.listdir(os.path.join(run_dir, "run")) if f.endswith("_full.lyrdb")]
    if len(reports) != 1:
        fail("no single full report in %s/run" % run_dir)
    db.load(os.path.join(run_dir, "run", reports[0]))
    per = {cell: {} for cell, _ in pairs}
    lost = []
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name()
        bb = kdb.DBox()
        for v in item.each_value():
            for is_kind, get in ((v.is_box, v.box), (v.is_polygon, v.polygon), (v.is_edge_pair, v.edge_pair),
                                 (v.is_edge, v.edge), (v.is_path, v.path)):
                if is_kind():
                    bb += get().bbox()
        if bb.empty():
            lost.append(f"{rule} (a marker without a shape)")
            continue
        # The deck reports a marker in the cell it was found in (its own coordinates): that
        # cell's owner; a marker of the layout's top is placed by where it lies.
        where = db.cell_by_id(item.cell_id()).name()
        who = owner.get(where)
        if who is None and where == top.name:
            centre = kdb.Point(int(round(bb.center().x / ly.dbu)), int(round(bb.center().y / ly.dbu)))
            who = next((cell for cell, b in boxes.items() if b.contains(centre)), None)
        if who is None:
            lost.append(f"{rule} in {where} at {bb}")
            continue
        per[who][rule] = per[who].get(rule, 0) + 1
    if lost:
        # a marker that belongs to no cell cannot be judged: no cell gets a verdict
        fail("markers outside every cell: " + "; ".join(lost[:5]))
    summary = {}
    for cell, gds in pairs:
        by_rule = dict(sorted(per[cell].items()))
        errors = sum(by_rule.values())
        summary[cell] = errors
        verdict.write_json(cell_verdict(gds), {"cell": cell, "errors": errors, "by_rule": by_rule,
                                               "deck": "full (one run over every cell, each %g um from the next)" % gap_um})
        rules_s = ", ".join(f"{k} x{v}" for k, v in by_rule.items())
        print(f"{cell}: DRC {errors} error(s)" + (f" ({rules_s})" if rules_s else ""))
    # the batch's own verdict last: it exists only when every cell's does
    verdict.write_json(os.path.join(run_dir, "drc_batch.json"), {"cells": summary, "errors": sum(summary.values())})
    sys.exit(1 if any(summary.values()) else 0)


main()
