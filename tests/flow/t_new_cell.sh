#!/usr/bin/env bash
# A new cell is a new folder alone: a copy of the project's sources with one more folder,
# cells/ecl_tmp_latch/ holding only a recipe (tests/cases/new_cell/, a preset of the active-low
# latch with other loads), whose schematic sim/schgen.py writes from it. make then lists it
# and builds it through the generator, DRC (full deck) and LVS with no other file touched.
# The copy takes the build's generator, kit rules and venv (not rebuilt here).
source "$(dirname "$0")/../lib.sh"
new=ecl_tmp_latch
tree=$WORK/tree
mkdir -p "$tree/build/gen"
cp -r "$TOP/Makefile" "$TOP/cells" "$TOP/sim" "$TOP/flow" "$TOP/gen" "$TOP/tech" "$TOP/blocks" "$TOP/requirements.txt" "$tree/"
ln -s "$TOP/.venv" "$tree/.venv"
cp "$GEN" "$tree/build/gen/"
cp "$BUILD/rules.json" "$tree/build/"
cp -r "$TOP/tests/cases/new_cell/$new" "$tree/cells/"
[ "$(ls "$tree/cells/$new")" = "recipe.py" ] || die "the new folder holds more than its recipe"
python3 "$tree/sim/schgen.py" $new || die "schgen could not write the new cell's schematic"
listed=$(make -s --no-print-directory -C "$tree" list-cells)
[[ " $listed " == *" $new "* ]] || die "make does not list the new cell: $listed"
[[ " $CELLS " != *" $new "* ]] || die "the throw-away cell is in the real library"
ok "make lists $new from its folder"
# old: the generator, its venv and the kit rules are the build's; the library's other cells
# are the build's too (make's cell list narrowed to the new cell on its command line, so the
# DRC of every cell runs on it alone: the whole library's took 87 s of this test's 276)
make -s --no-print-directory -C "$tree" -o "$tree/build/gen/urchin-gen" -o "$tree/.venv/.done" -o "$tree/build/rules.json" \
  SLICE_CELLS=$new COMPOSED_CELLS= \
  "$tree/build/cells/$new/drc.json" "$tree/build/cells/$new/lvs.json" > "$WORK/make.log" 2>&1 \
  || die "make could not build the new cell: $(tail -5 "$WORK/make.log")"
python3 - "$tree/build/cells/$new" <<'PY' || die "the new cell is not DRC and LVS clean"
import json, os, sys
d = sys.argv[1]
drc, lvs = json.load(open(os.path.join(d, "drc.json"))), json.load(open(os.path.join(d, "lvs.json")))
print("DRC errors %d, LVS %s, %s" % (drc["errors"], lvs["result"], open(os.path.join(d, "gen.txt")).read().split(":", 1)[1].strip()))
sys.exit(0 if drc["errors"] == 0 and lvs["result"] == "PASS" else 1)
PY
grep -q "w=2e-06 l=2e-06" "$tree/build/netlist/$new.cdl" || die "the new cell's own loads are not in its netlist"
ok "$new: laid out from its folder alone, DRC 0 and LVS PASS"
# a folder whose recipe is broken stops make with the recipe's own words, builds nothing
mkdir -p "$tree/cells/ecl_tmp_broken"
printf 'PINS = "A GND VEE"\nLAYOUT = "carved"\nBENCH = dict(kind="open", leak_A=1e-9)\ndef schematic(s, cell):\n    pass\n' \
  > "$tree/cells/ecl_tmp_broken/recipe.py"
set +e; make -s --no-print-directory -C "$tree" list-cells > "$WORK/broken.out" 2> "$WORK/broken.err"; rc=$?; set -e
[ "$rc" -ne 0 ] && grep -q "ecl_tmp_broken/recipe.py: LAYOUT 'carved'" "$WORK/broken.err" \
  || die "a broken recipe did not stop make (exit $rc): $(cat "$WORK/broken.err")"
ok "a broken recipe stops make: $(head -1 "$WORK/broken.err")"
