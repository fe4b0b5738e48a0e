#!/usr/bin/env bash
# Every committed schematic and symbol (cells/<cell>/<cell>.sch, .sym: the LVS references) is the
# one its recipe writes (sim/schgen.py from cells/<cell>/recipe.py): regenerated into a copy,
# byte for byte; so is every Verilog model schgen writes (a drive's, from its base's). A recipe
# with one size changed writes a different schematic (the check can fail).
source "$(dirname "$0")/../lib.sh"
python3 "$TOP/sim/schgen.py" --out "$WORK/cells" || die "schgen failed"
n=0; v=0
for r in "$TOP"/cells/*/recipe.py; do
  c=$(basename "$(dirname "$r")")
  for ext in sch sym; do
    cmp -s "$TOP/cells/$c/$c.$ext" "$WORK/cells/$c/$c.$ext" || die "cells/$c/$c.$ext differs from what its recipe writes (python3 sim/schgen.py)"
    n=$((n + 1))
  done
  if [ -f "$WORK/cells/$c/$c.v" ]; then
    cmp -s "$TOP/cells/$c/$c.v" "$WORK/cells/$c/$c.v" || die "cells/$c/$c.v differs from what sim/schgen.py writes"
    v=$((v + 1))
  fi
done
[ "$v" -gt 0 ] || die "sim/schgen.py wrote no Verilog model (the drives' are written from their bases')"
ok "$n schematics and symbols and $v generated Verilog models equal what the recipes write"
# a damaged copy of the tree: one load resistor of the latch family longer
mkdir -p "$WORK/tree"
cp -r "$TOP/sim" "$TOP/cells" "$WORK/tree/"
sed -i 's/^RL = dict(w=2.0e-6, l=1.27e-6)/RL = dict(w=2.0e-6, l=1.5e-6)/' "$WORK/tree/sim/circuits.py"
grep -q "l=1.5e-6" "$WORK/tree/sim/circuits.py" || die "the damage did not apply"
python3 "$WORK/tree/sim/schgen.py" --out "$WORK/changed" || die "schgen failed on the damaged copy"
changed=0
for r in "$TOP"/cells/*/recipe.py; do
  c=$(basename "$(dirname "$r")")
  [ -f "$WORK/changed/$c/$c.sch" ] || die "schgen wrote no $c.sch from the damaged copy"
  cmp -s "$TOP/cells/$c/$c.sch" "$WORK/changed/$c/$c.sch" || changed=$((changed + 1))
done
[ "$changed" -gt 0 ] || die "a changed load resistor left every schematic as committed"
ok "a changed load resistor changes $changed schematics"
# a drive is its base's circuit at N times the current: the same devices, each npn13G2 N times
# the emitters, each resistor N times as wide (a 50 ohm line's termination aside), and its
# sub-cells its own drive. A copy whose drives keep their bases' emitters fails the check.
cat > "$WORK/drives.py" <<'PY'
import re, sys
sys.path.insert(0, sys.argv[1] + "/sim")
import cells
from circuits import RTERM
def devices(cell):
    out = {}
    for l in open("%s/%s/%s.sch" % (sys.argv[2], cell, cell)):
        m = re.match(r"C \{(\S+)\} \S+ \S+ 0 0 \{name=(\w+)(.*)\}$", l)
        if m and not m.group(1).endswith(("lab_pin.sym", "sub.sym", "iopin.sym")):
            a = {}
            for k, v in re.findall(r"(\w+)=(\S+)", m.group(3)):
                a.setdefault(k, v)   # the first: lvs_format repeats Nx as @Nx
            out[m.group(2)] = (m.group(1), a)
    return out
n = 0
for r in cells.recipes():
    if r.DRIVE == 1:
        continue
    b, d = devices(r.BASE), devices(r.name)
    assert sorted(b) == sorted(d), (r.name, sorted(b), sorted(d))
    for k, (sym, a) in b.items():
        dsym, da = d[k]
        if sym.endswith("npn13G2.sym"):
            assert int(da["Nx"]) == r.DRIVE * int(a["Nx"]), (r.name, k, a["Nx"], da["Nx"])
        elif sym.endswith("rppd.sym"):
            # N times as wide, or a 50 ohm line's termination (RTERM's size) kept
            line = (float(a["w"]), float(a["l"])) == (RTERM["w"], RTERM["l"])
            ok = [float(a["w"]) * r.DRIVE] + ([float(a["w"])] if line else [])
            assert any(abs(float(da["w"]) - w) < 1e-12 for w in ok) and da["l"] == a["l"], (r.name, k, a, da)
        elif sym.endswith("ptap1.sym"):
            assert da == a, (r.name, k)
        else:   # a sub-cell: its drive
            assert dsym == sym.replace(sym.split("/")[0], cells.drive_name(sym.split("/")[0], r.DRIVE)), (r.name, k, dsym)
    n += 1
assert n, "no drive found"
print("%d drives checked against their bases" % n)
PY
python3 "$WORK/drives.py" "$TOP" "$TOP/cells" || die "a drive is not its base's circuit at N times the current"
ok "every drive is its base at N times the current"
mkdir -p "$WORK/tree1"
cp -r "$TOP/sim" "$TOP/cells" "$WORK/tree1/"
sed -i 's/^    return nx \* drive$/    return nx/' "$WORK/tree1/sim/circuits.py"
grep -q "^    return nx$" "$WORK/tree1/sim/circuits.py" || die "the drive damage did not apply"
python3 "$WORK/tree1/sim/schgen.py" --out "$WORK/nodrive" || die "schgen failed on the damaged copy"
! python3 "$WORK/drives.py" "$TOP" "$WORK/nodrive" > "$WORK/nodrive.log" 2>&1 \
  || die "drives with their bases' emitters passed the drive check"
grep -q "^AssertionError: ('[a-z0-9_]*', '[A-Z0-9]*', '[0-9]*', '[0-9]*')$" "$WORK/nodrive.log" \
  || die "the drive check failed otherwise than on an npn's emitters: $(tail -1 "$WORK/nodrive.log")"
ok "drives with their bases' emitters fail the check: $(tail -1 "$WORK/nodrive.log")"
