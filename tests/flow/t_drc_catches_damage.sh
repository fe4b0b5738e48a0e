#!/usr/bin/env bash
# The DRC step fails on a damaged copy: a Metal1 sliver next to the GND rail (M1.a, M1.b, M1.d).
source "$(dirname "$0")/../lib.sh"
cell=ecl_dlatch_lo
gds=$BUILD/cells/$cell/$cell.gds
# A 0.1 x 0.1 um Metal1 box 0.1 um below the GND rail's lower edge.
top=$(python3 -c "import json;t=json.load(open('$TOP/tech/template.json'));print(round(t['height_tracks']*t['m1_track_pitch_um']-t['rail_half_width_tracks']*t['m1_track_pitch_um'],3))")
y1=$(python3 -c "print(round($top-0.1,3))"); y0=$(python3 -c "print(round($top-0.2,3))")
klayout -zz -rd gds="$gds" -rd out="$WORK/damaged.gds" -rd cell=$cell -rd op=add-box:8,0,20.0,$y0,20.1,$y1 \
  -r "$TOP/flow/klayout/damage.py" || die "could not make the damaged copy"
set +e; "$PYTHON_EXE" "$TOP/flow/drc.py" "$WORK/damaged.gds" $cell "$WORK/drc" "$WORK/drc.json"; rc=$?; set -e
[ "$rc" -eq 1 ] || die "DRC did not fail on the damaged copy (exit $rc)"
python3 -c "
import json; d=json.load(open('$WORK/drc.json'))
assert d['errors'] > 0 and any(r.startswith('M1.') for r in d['by_rule']), d
print('caught:', d['by_rule'])" || die "no Metal1 rule reported"
