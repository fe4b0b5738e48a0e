#!/usr/bin/env bash
# Damaged copies of ecl_demux14 are caught (and the original passes): (1) two output
# channels swapped in its schematic (CH1's and CH2's drivers exchange their outputs): LVS
# against the layout fails, and the bench's PRBS7 check fails on the swapped netlist;
# (2) the divided clock CKD cut in its layout (the middle of its Metal3 trunk erased):
# LVS fails.
source "$(dirname "$0")/../lib.sh"
cell=ecl_demux14
gds=$BUILD/cells/$cell/$cell.gds
cdl=$BUILD/netlist/$cell.cdl
[ -f "$gds" ] && [ -f "$cdl" ] || die "no $cell layout or netlist (make first)"
lvs() { set +e; "$PYTHON_EXE" "$TOP/flow/lvs.py" "$1" "$2" $cell "$WORK/$3.lvs" "$WORK/$3.lvs.json" > "$WORK/$3.lvs.log" 2>&1; echo $?; set -e; }
[ "$(lvs "$gds" "$cdl" good)" -eq 0 ] || die "the original does not pass LVS"
# the original netlist passes the bench's PRBS7 check (make sim's run, its verdict its own)
python3 - "$TOP/sim" "$BUILD/sim/${cell}_typ" $cell <<'PY' || die "the original netlist does not pass its PRBS7 check"
import sys; sys.path.insert(0, sys.argv[1]); import verdict
r, why = verdict.read_bench(sys.argv[2], sys.argv[3], "typ")
assert not why and r["checks"]["demux_10G_prbs7"]["ok"], why or r["checks"]["demux_10G_prbs7"]
PY

# (1) channels 1 and 2 swapped in the schematic netlists (CDL for LVS, SPICE for the bench)
swap() { python3 - "$1" "$2" <<'PY'
import re, sys
t = open(sys.argv[1]).read()
m = re.search(r"(?ms)^\.subckt ecl_demux14 .*?^\.ends", t)
body = m.group(0)
for a, b in (("XO1 P1 P1N Q1 Q1N", "XO1 P1 P1N Q2 Q2N"), ("XO2 P2 P2N Q2 Q2N", "XO2 P2 P2N Q1 Q1N")):
    if a not in body:
        sys.exit("swap: %r not in the netlist" % a)
    body = body.replace(a, b)
open(sys.argv[2], "w").write(t[:m.start()] + body + t[m.end():])
PY
}
swap "$cdl" "$WORK/swap.cdl" || die "could not swap the channels in the CDL"
swap "$BUILD/netlist/$cell.spice" "$WORK/swap.spice" || die "could not swap the channels in the SPICE netlist"
rc=$(lvs "$gds" "$WORK/swap.cdl" swap)
[ "$rc" -eq 1 ] || die "LVS did not fail with CH1/CH2 swapped in the schematic (exit $rc)"
ok "CH1/CH2 swapped in the schematic: LVS fails"
set +e
python3 "$TOP/sim/run.py" --cell $cell --corner typ --netlist "$WORK/swap.spice" --out "$WORK/swap.sim" > "$WORK/swap.sim.log" 2>&1; rc=$?
set -e
why=$(python3 -c "
import json; c = json.load(open('$WORK/swap.sim/result.json'))['checks']
print(c['demux_10G_prbs7']['ok'], c['demux_10G_prbs7']['detail'])")
[ "$rc" -eq 1 ] && [[ $why == False* ]] || die "the bench passes the swapped channels (exit $rc: $why)"
ok "CH1/CH2 swapped: the bench's PRBS7 check fails (${why#False })"

# (2) the divided clock cut: the Metal3 trunk under the CKD pin's Via2, erased in its middle
box=$("$PYTHON_EXE" -c "
import klayout.db as k
ly = k.Layout(); ly.read('$gds'); t = ly.top_cell()
def shapes(l, d): return [s for s in t.shapes(ly.layer(l, d)).each()]
lab = [s.text for s in shapes(10, 25) if s.is_text() and s.text.string == 'CKD']
if not lab: raise SystemExit('no CKD label')
p = lab[0].trans.disp
# the label sits on the middle of a pin stub (inside a slice); the composition's Via2s
# stand on that stub (the power stacks' Via2s at the rails may share its x: not these)
stub = [m.bbox() for m in k.Region(t.begin_shapes_rec(ly.layer(10, 0))).each_merged() if m.bbox().contains(p)]
vias = [s.box for s in shapes(29, 0) if s.is_box() and any(m.contains(s.box.center()) for m in stub)]
m3 = [s.box for s in shapes(30, 0) if s.is_box() and any(s.box.contains(v.center()) for v in vias)]
if not m3: raise SystemExit('no Metal3 trunk on the CKD stub')
b = max(m3, key=lambda b: b.width())
x = b.center().x * ly.dbu
print('%.3f,%.3f,%.3f,%.3f' % (x - 0.5, b.bottom * ly.dbu - 0.05, x + 0.5, b.top * ly.dbu + 0.05))") \
  || die "could not find the CKD trunk"
klayout -zz -rd gds="$gds" -rd out="$WORK/$cell.cut.gds" -rd cell=$cell -rd op=cut-box:30,0,$box \
  -r "$TOP/flow/klayout/damage.py" || die "could not cut the CKD trunk (box $box)"
rc=$(lvs "$WORK/$cell.cut.gds" "$cdl" cut)
[ "$rc" -eq 1 ] || die "LVS did not fail with the divided clock cut (exit $rc)"
ok "divided clock CKD cut (Metal3 box $box): LVS fails"
