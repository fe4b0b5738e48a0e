#!/usr/bin/env bash
# The damage suite (flow/damage_suite.py): every damage class on every laid-out cell is caught
# by its check, or the table says why the class cannot apply; the originals are clean. Each
# (cell, class) is a make job of `make damage-runs` (flow/damage.mk; a prerequisite of make
# test, run side by side with the build); this test writes the table from their results,
# build/damage/damage.md (CI prints it at the end of its run), and judges it.
# The columns h (W/L past tolerance) and i (ports swapped) are LVS alone; their steps on one latch
# are tests/flow/t_lvs_damage_classes.sh.
# Also: the suite's verdict itself can fail (an undamaged "damage" is reported NOT CAUGHT, a
# missing result fails the table), and the device-less LVS path catches a label moved off its rail.
source "$(dirname "$0")/../lib.sh"
fill=ecl_fill
out=$BUILD/damage
set +e
python3 "$TOP/flow/damage_suite.py" table --cells "$CELLS" --out "$out" > "$WORK/suite.log" 2>&1; rc=$?
set -e
cat "$WORK/suite.log"
[ "$rc" -eq 0 ] || die "the damage suite found damage not caught (exit $rc)"
n=$(echo $CELLS | wc -w)
python3 - "$out/damage.json" "$n" "$out/damage.md" "$(make --no-print-directory -s -C "$TOP" list-composed)" <<'PY' \
  || die "the damage table is incomplete"
import json, sys
d = json.load(open(sys.argv[1]))["cells"]
composed = sys.argv[4].split()
classes = ("a1", "a2", "b", "c", "d", "e", "f", "g", "h", "i")
assert len(d) == int(sys.argv[2]), f"{len(d)} cells in the table, {sys.argv[2]} laid out"
for c, row in d.items():
    assert sorted(row) == list(classes), (c, sorted(row))
    for k, r in row.items():
        assert r["status"] in ("caught", "n/a"), (c, k, r)
        assert r["by"], (c, k)
# every class is caught on at least one cell, and the logic cells take every class but f's exceptions
for k in classes:
    assert any(row[k]["status"] == "caught" for row in d.values()), k
for c in ("ecl_dlatch_lo", "ecl_msdff", "ecl_div2", "ecl_demux12"):
    assert all(r["status"] == "caught" for k, r in d[c].items() if k != "f" or c != "ecl_demux12"), c
# the table's two LVS-only columns: h and i caught by LVS wherever the cell has a device with a W
# or L (h) or any device (i), the reason stated elsewhere; h says the tolerance it read and its
# step, i passed its own control (the undamaged wrapper) and, on a composed cell, also caught a
# child's swapped .subckt line
md = open(sys.argv[3]).read().splitlines()
assert md[0].endswith("| h W/L past tolerance | i ports swapped |"), md[0]
for line in md[2:]:
    cols = line.split(" | ")
    assert len(cols) == len(classes) + 1, line
for c, row in d.items():
    h, i = row["h"], row["i"]
    if h["status"] == "caught":
        assert h["by"].startswith("LVS: device "), (c, h)
        assert "the kit deck's" in h["what"] and ("no tolerance" in h["what"] or "just past" in h["what"]), (c, h)
    else:
        assert "filler" in h["by"] or "no device with a W or L" in h["by"], (c, h)
    if i["status"] == "caught":
        assert i["by"].startswith("LVS (wrapper): ") and i["control"] == f"{c}_wrap: LVS PASS", (c, i)
        assert ("LVS (child " in i["by"]) == (c in composed), (c, i)
    else:
        assert i["by"].startswith("no device:"), (c, i)
    assert (i["status"] == "n/a") == ("filler" in h["by"]), (c, "i is n/a on the fillers alone")
print("table complete:", len(d), "cells x", len(classes), "classes")
PY
ok "every damage caught or stated not applicable"
# the verdict can fail: an undamaged copy (a pin text moved by nothing) is NOT CAUGHT
python3 - "$WORK/self" <<PY || die "the suite's verdict cannot fail"
import sys
sys.path.insert(0, "$TOP/flow")
import damage_suite as ds
s = ds.Suite(sys.argv[1])
r = s.lvs_class("ecl_dlatch_lo", "move-label:D,0,0", sys.argv[1], "self")
assert r["status"] == "NOT CAUGHT", r
print("undamaged copy:", r["status"], r["by"])
PY
ok "an undamaged copy is reported NOT CAUGHT"
# a missing result fails the table: a copy of the results without one cell's class g
cp -r "$out" "$WORK/partial"
one=$(echo $CELLS | cut -d' ' -f1)
rm "$WORK/partial/$one/g.json"
set +e
python3 "$TOP/flow/damage_suite.py" table --cells "$CELLS" --out "$WORK/partial" > "$WORK/partial.log" 2>&1; rc=$?
set -e
[ "$rc" -eq 1 ] && grep -q "$one g: ERROR: no result" "$WORK/partial.log" || die "a missing damage result passed the table"
ok "a missing result fails the table"
# device-less LVS: a filler's pin text moved off its line fails, the original passes
gds=$BUILD/cells/$fill/$fill.gds
klayout -zz -rd gds="$gds" -rd out="$WORK/$fill.moved.gds" -rd cell=$fill -rd op=move-label:VBIAS,0,3 \
  -r "$TOP/flow/klayout/damage.py" || die "could not move the label"
set +e
"$PYTHON_EXE" "$TOP/flow/lvs.py" "$WORK/$fill.moved.gds" "$BUILD/netlist/$fill.cdl" $fill "$WORK/lvs" "$WORK/lvs.json"; rc=$?
set -e
[ "$rc" -eq 1 ] && grep -q "pin VBIAS" "$WORK/lvs.json" || die "a filler with its VBIAS text off the line passed LVS"
"$PYTHON_EXE" "$TOP/flow/lvs.py" "$gds" "$BUILD/netlist/$fill.cdl" $fill "$WORK/lvs0" "$WORK/lvs0.json" \
  || die "the original filler fails LVS"
ok "device-less LVS: label off its line caught, original passes"
