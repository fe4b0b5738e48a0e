#!/usr/bin/env bash
# XOR against the kit: no cell of ours is a kit cell (Activ, GatPoly, Metal1, in R0/MX/MY/R180,
# aligned by bounding box), and the check does flag kit copies: renamed, mirrored and moved;
# a copy with one Metal1 box added (and one with a box moved, same areas) is not flagged.
# Kit cells are read from $PDK_ROOT at run time; the copies are written only under $WORK.
source "$(dirname "$0")/../lib.sh"
set -e
CHECK=$TOP/flow/klayout/kit_xor.py
STD=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
IO=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds
[ -f "$STD" ] && [ -f "$IO" ] || die "kit GDS missing under $PDK_ROOT"

run() {  # run NAME ARGS...: the check, its exit code in $rc, its output in $WORK/NAME.log
  set +e; "$PYTHON_EXE" "$CHECK" "$WORK/$1.json" "${@:2}" >"$WORK/$1.log" 2>&1; rc=$?; set -e
}

# (a) every cell of ours: no match.
for c in $CELLS; do [ -f "$BUILD/cells/$c/$c.gds" ] || die "no $BUILD/cells/$c/$c.gds (run make first)"; done
run ours --build "$BUILD" $CELLS
cat "$WORK/ours.log"
[ "$rc" -eq 0 ] || die "the check on our cells exited $rc (see $WORK/ours.log)"
"$PYTHON_EXE" - "$WORK/ours.json" $CELLS <<'EOF' || die "our cells' result is wrong"
import json, sys
d = json.load(open(sys.argv[1])); cells = sys.argv[2:]
assert d["result"] == "PASS" and [r["cell"] for r in d["cells"]] == cells, d["result"]
assert all(r["compared"] == d["kit_cells"] * 4 and not r["matches"] for r in d["cells"])
assert d["kit_cells"] > 100, d["kit_cells"]  # both libraries (84 stdcell + 46 io cells)
EOF
ok "our $(echo $CELLS | wc -w) cells match no kit cell"

# The kit copies. op: copy | mx (mirrored about the x axis, then moved) | addbox | movebox.
cat >"$WORK/mk.py" <<'EOF'
import sys
import klayout.db as db
src, cell, op, out, name = sys.argv[1:6]
ly = db.Layout(); ly.read(src)
c = ly.cell(cell)
new = db.Layout(); new.dbu = ly.dbu
top = new.create_cell(name)
top.copy_tree(c)
top.flatten(True)
for ci in [x.cell_index() for x in new.each_cell() if x.cell_index() != top.cell_index()]:
    new.delete_cell(ci)
if op == "mx":
    top.transform(db.Trans(db.Trans.M0, 12345, -6789))
elif op in ("addbox", "movebox"):
    m1 = new.layer(8, 0)
    metal = db.Region(top.shapes(m1)); metal.merge()
    box = db.Box()
    for l in (new.layer(1, 0), new.layer(5, 0), m1):
        box += db.Region(top.shapes(l)).bbox()
    # A 100 x 100 nm box in free space inside the bounding box, 150 nm from any Metal1.
    free = (db.Region(box) - metal.sized(150)).sized(-60)
    assert not free.is_empty(), "no free space"
    p = sorted(free.each(), key=lambda q: (q.bbox().left, q.bbox().bottom))[0].bbox().p1
    add = db.Box(p.x - 50, p.y - 50, p.x + 50, p.y + 50)
    assert box.contains(add.p1) and box.contains(add.p2) and (metal & db.Region(add)).is_empty()
    metal += db.Region(add)
    if op == "movebox":
        # ... and the same box cut from inside a wide piece of Metal1: areas and bbox unchanged.
        inner = (metal - db.Region(add)).sized(-60)
        p = sorted(inner.each(), key=lambda q: (q.bbox().left, q.bbox().bottom))[0].bbox().p1
        cut = db.Box(p.x - 50, p.y - 50, p.x + 50, p.y + 50)
        assert (db.Region(cut) - metal).is_empty()
        metal -= db.Region(cut)
    top.shapes(m1).clear()
    top.shapes(m1).insert(metal.merged())
new.write(out)
EOF
mk() { "$PYTHON_EXE" "$WORK/mk.py" "$@" || die "could not make the copy $4"; }
mk "$STD" sg13g2_inv_1 copy "$WORK/ecl_inv_copy.gds" ecl_inv_copy
mk "$IO" sg13g2_LevelUp copy "$WORK/ecl_levelup_copy.gds" ecl_levelup_copy
mk "$STD" sg13g2_inv_1 mx "$WORK/ecl_inv_mx.gds" ecl_inv_mx
mk "$STD" sg13g2_inv_1 addbox "$WORK/ecl_inv_addbox.gds" ecl_inv_addbox
mk "$STD" sg13g2_inv_1 movebox "$WORK/ecl_inv_movebox.gds" ecl_inv_movebox

expect() {  # expect NAME KIT_CELL ORIENT [NOT_ORIENT]: the check flags NAME as KIT_CELL in ORIENT
  run "$1" "$WORK/$1.gds"
  cat "$WORK/$1.log"
  [ "$rc" -eq 1 ] || die "$1: the check exited $rc, not 1 (a kit copy went unflagged)"
  grep -q "MATCH .*$2 $3" "$WORK/$1.log" || die "$1: the output does not name $2 $3"
  "$PYTHON_EXE" - "$WORK/$1.json" "$2" "$3" "${4:-}" <<'EOF' || die "$1: the JSON result is wrong"
import json, sys
d = json.load(open(sys.argv[1])); kit, orient, notor = sys.argv[2:5]
m = [(x["kit_cell"], x["orientation"]) for x in d["cells"][0]["matches"]]
assert d["result"] == "FAIL" and (kit, orient) in m, m
assert not notor or (kit, notor) not in m, m
EOF
}
# (b) renamed copies of a standard cell and an IO cell.
expect ecl_inv_copy sg13g2_inv_1 R0
expect ecl_levelup_copy sg13g2_LevelUp R0
ok "renamed copies of sg13g2_inv_1 and sg13g2_LevelUp are flagged"
# (c) mirrored and moved: found as MX (and not as R0: the orientation is real).
expect ecl_inv_mx sg13g2_inv_1 MX R0
ok "a mirrored (MX), moved copy of sg13g2_inv_1 is flagged as MX"

# (d) one Metal1 box added: not flagged. With the box moved (same areas, same bbox) the
# pre-filter cannot rule sg13g2_inv_1 out, so the full XOR has to find the difference.
for c in ecl_inv_addbox ecl_inv_movebox; do
  run $c "$WORK/$c.gds"; cat "$WORK/$c.log"
  [ "$rc" -eq 0 ] || die "$c: the check exited $rc on a copy that differs by one Metal1 box"
done
"$PYTHON_EXE" - "$WORK/ecl_inv_movebox.json" <<'EOF' || die "the moved-box copy did not get a full XOR"
import json, sys
r = json.load(open(sys.argv[1]))["cells"][0]
assert r["full_xor"] >= 4 and not r["matches"], r
EOF
ok "copies with one Metal1 box added or moved are not flagged (full XOR ran on the moved one)"
