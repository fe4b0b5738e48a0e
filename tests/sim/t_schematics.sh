#!/usr/bin/env bash
# Every committed schematic and symbol (cells/<cell>/<cell>.sch, .sym: the LVS references) is the
# one its recipe writes (sim/schgen.py from cells/<cell>/recipe.py): regenerated into a copy,
# byte for byte. A recipe with one size changed writes a different schematic (the check can fail).
source "$(dirname "$0")/../lib.sh"
python3 "$TOP/sim/schgen.py" --out "$WORK/cells" || die "schgen failed"
n=0
for r in "$TOP"/cells/*/recipe.py; do
  c=$(basename "$(dirname "$r")")
  for ext in sch sym; do
    cmp -s "$TOP/cells/$c/$c.$ext" "$WORK/cells/$c/$c.$ext" || die "cells/$c/$c.$ext differs from what its recipe writes (python3 sim/schgen.py)"
    n=$((n + 1))
  done
done
ok "$n schematics and symbols equal what the recipes write"
# a damaged copy of the tree: one load resistor of the latch family longer
mkdir -p "$WORK/tree"
cp -r "$TOP/sim" "$TOP/cells" "$WORK/tree/"
sed -i 's/^RL = dict(w=2.0e-6, l=1.27e-6)/RL = dict(w=2.0e-6, l=1.5e-6)/' "$WORK/tree/sim/circuits.py"
grep -q "l=1.5e-6" "$WORK/tree/sim/circuits.py" || die "the damage did not apply"
python3 "$WORK/tree/sim/schgen.py" --out "$WORK/changed" || die "schgen failed on the damaged copy"
changed=0
for r in "$TOP"/cells/*/recipe.py; do
  c=$(basename "$(dirname "$r")")
  cmp -s "$TOP/cells/$c/$c.sch" "$WORK/changed/$c/$c.sch" || changed=$((changed + 1))
done
[ "$changed" -gt 0 ] || die "a changed load resistor left every schematic as committed"
ok "a changed load resistor changes $changed schematics"
