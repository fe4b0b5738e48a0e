#!/usr/bin/env bash
# A composed cell's power straps carry its supply in the RC extraction. The 1:2 DEMUX's LEF has
# its TopMetal1 and TopMetal2 straps as GND and VEE ports; a damaged copy of its GDS with the
# straps cut away (flow/rc_straps.py, `make straps`: flow/klayout/damage.py, then kpex and
# flow/rc_netlist.py as for the cell) is fed along its 0.42 um Metal1 rail halves from the
# cell's two ends only: the median resistance from each rail's feed to its device terminals
# rises at least fourfold over build/rc's (cells/ecl_demux12/targets.json, straps-demux12).
# The straps are for rows hundreds of um long (gen/src/power.cpp): the DEMUX is 249 um.
# ecl_div4 (120 um in two-row slices, where the rails fed at both ends are only about 3 times
# the straps' resistance) is the same figure's listed miss (straps-div4 in reports/figures.md):
# it is measured by the same make step and does not fail this test.
source "$(dirname "$0")/../lib.sh"
cell=ecl_demux12
for net in GND VEE; do
  for metal in TopMetal1 TopMetal2; do
    awk -v n=$net -v m=$metal '$1 == "PIN" && $2 == n {p = 1} p && $1 == "LAYER" && $2 == m {f = 1} p && $1 == "END" && $2 == n {exit}
      END {exit !f}' "$BUILD/cells/$cell/$cell.lef" || die "$cell.lef: $net has no $metal port (its strap)"
  done
done
ok "$cell.lef: GND and VEE have their straps as TopMetal1 and TopMetal2 ports"
f=$BUILD/rc/$cell/straps.json
[ -s "$f" ] || die "no $f (make straps)"
python3 - "$f" $cell <<'PY' || die "cutting the straps is not seen fourfold in the rails' resistance"
import json, sys
r = json.load(open(sys.argv[1]))
assert r["cell"] == sys.argv[2], r["cell"]
for net in ("GND", "VEE"):
    n = r["nets"][net]
    print("%s: median %.2f ohm with the straps, %.2f ohm without (%.1fx)" % (net, n["with_straps_ohm"], n["without_straps_ohm"], n["ratio"]))
    if not n["ratio"] >= 4:
        sys.exit("%s: %.2f vs %.2f ohm" % (net, n["with_straps_ohm"], n["without_straps_ohm"]))
PY
ok "$cell: its straps carry the supply (straps cut: the rails' resistance rises fourfold and more)"
