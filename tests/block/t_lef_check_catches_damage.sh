#!/usr/bin/env bash
# The LEF check (flow/openroad/lef_check.py) on damaged copies of a cell's LEF:
#  1. pin D moved off its shape (0.5 um to the right, into empty space)  -> caught
#  2. pin D moved onto DN's metal (another net)                           -> caught
#  3. the Metal2 OBS dropped (metal the router would not know about)      -> caught
#  4. pin D cut to one Metal3 track (fewer than 2 access points)          -> caught
#  5. pin D given a Metal3 shape over its stub (net D has no Metal3)      -> caught
# and the undamaged LEF passes.
source "$(dirname "$0")/../lib.sh"
cell=ecl_dlatch_lo
lef=$BUILD/cells/$cell/$cell.lef
gds=$BUILD/cells/$cell/$cell.gds
TECH_LEF=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
check() {  # check LEF NAME: run the LEF check, keep its output
  set +e
  "$PYTHON_EXE" "$TOP/flow/openroad/lef_check.py" "$TECH_LEF" "$TOP/tech/template.json" "$WORK/$2.json" "$1" "$gds" > "$WORK/$2.out" 2>&1
  local rc=$?
  set -e
  cat "$WORK/$2.out"
  return $rc
}
set -e
check "$lef" good || die "the undamaged LEF fails"
ok "undamaged LEF passes"
python3 - "$lef" "$WORK" <<'PY'
import re, sys
lef, work = sys.argv[1:]
t = open(lef).read()
pin = lambda name: re.search(r"(  PIN %s\n.*?\n  END %s\n)" % (name, name), t, re.S).group(1)
rects = lambda body: [tuple(map(float, r)) for r in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)]
def shift(body, dx):
    return re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;",
                  lambda m: "RECT %.3f %s %.3f %s ;" % (float(m.group(1)) + dx, m.group(2), float(m.group(3)) + dx, m.group(4)), body)
d, dn = pin("D"), pin("DN")
# 1. off its shape
open(f"{work}/moved.lef", "w").write(t.replace(d, shift(d, 0.5)))
# 2. onto DN's metal: D's shapes shifted by the x distance between the two pins' stubs
dx = min(r[0] for r in rects(dn)) - min(r[0] for r in rects(d))
open(f"{work}/onto_dn.lef", "w").write(t.replace(d, shift(d, dx)))
# 3. no Metal2 OBS
obs = re.search(r"  OBS\n(.*?)  END\n", t, re.S).group(1)
m2 = re.search(r"    LAYER Metal2 ;\n(?:      RECT.*\n)+", obs).group(0)
open(f"{work}/no_obs.lef", "w").write(t.replace(obs, obs.replace(m2, "")))
# 4. D cut to 0.42 um around the middle of its vertical stub (one Metal3 track at most)
stub = max(rects(d), key=lambda r: r[3] - r[1])
mid = round(((stub[1] + stub[3]) / 2) / 0.42 - 0.5) * 0.42 + 0.21
short = "RECT %.3f %.3f %.3f %.3f ;" % (stub[0], mid - 0.2, stub[2], mid + 0.2)
body = re.sub(r"(\s*RECT .*;\n)+", "\n        " + short + "\n", d, count=1)
open(f"{work}/short.lef", "w").write(t.replace(d, body))
# 5. a Metal3 rectangle on pin D, over its first Metal2 rectangle: no Metal3 of net D there
r = rects(d)[0]
m3 = d.replace("    END\n", "      LAYER Metal3 ;\n        RECT %.3f %.3f %.3f %.3f ;\n    END\n" % r, 1)
assert m3 != d
open(f"{work}/metal3.lef", "w").write(t.replace(d, m3))
PY
! check "$WORK/moved.lef" moved || die "pin moved off its shape passed"
grep -q "D: LEF rect .* is not on net D's metal" "$WORK/moved.out" || die "moved pin not named"
ok "pin moved off its shape caught"
! check "$WORK/onto_dn.lef" onto_dn || die "pin moved onto another net passed"
grep -q "D: LEF rect .* is not on net D's metal" "$WORK/onto_dn.out" || die "pin on another net not named"
ok "pin moved onto another net's metal caught"
! check "$WORK/no_obs.lef" no_obs || die "LEF without Metal2 OBS passed"
grep -q "Metal2: .* outside the LEF's pins and OBS" "$WORK/no_obs.out" || die "missing OBS not named"
ok "missing OBS caught"
! check "$WORK/short.lef" short || die "pin with one access point passed"
grep -q "D: [01] access point(s), at least 2 needed" "$WORK/short.out" || die "too few access points not named"
ok "pin with fewer than 2 access points caught"
! check "$WORK/metal3.lef" metal3 || die "a pin shape on a layer its net has no metal on passed"
grep -q "D: no Metal3 metal of net D in the GDS" "$WORK/metal3.out" || die "a pin shape on a layer without its net's metal not named"
ok "a pin shape on a layer without its net's metal caught"
