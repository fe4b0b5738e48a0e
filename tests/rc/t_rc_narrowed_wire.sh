#!/usr/bin/env bash
# A wire made narrower in a damaged copy of a latch raises its net's extracted resistance
# (flow/rc_netlist.py on kpex's nets of the copy), and nothing else falls: the longest
# Metal1 track keeps a quarter of its width between its two farthest-apart vias
# (flow/klayout/damage.py op=narrow). The original, extracted the same way, gives the
# resistances make wrote (build/rc/<cell>/rc.json): the comparison is like with like.
source "$(dirname "$0")/../lib.sh"
cell=ecl_dlatch_lo
gds=$BUILD/cells/$cell/$cell.gds
KPEX=$TOP/.venv-pex/bin/kpex
VPY=$TOP/.venv-pex/bin/python
[ -x "$KPEX" ] || die "no kpex in .venv-pex (make pex)"
[ -f "$BUILD/rc/$cell/rc.json" ] || die "no $BUILD/rc/$cell/rc.json (make rc)"
rc() {  # rc GDS TAG: kpex, the C-only netlist, then the RC netlist and its summary
  python3 "$TOP/flow/pex_netlist.py" --cell $cell --gds "$1" --schematic "$BUILD/netlist/$cell.spice" \
    --kpex "$KPEX" --work "$WORK/$2.kpex" --out "$WORK/$2.pex.spice" > /dev/null || return 1
  "$VPY" "$TOP/flow/rc_netlist.py" --cell $cell --lvsdb "$WORK/$2.kpex/${cell}__$cell/$cell.lvsdb.gz" \
    --gds "$1" --pex "$WORK/$2.pex.spice" --out "$WORK/$2.rc.spice" --json "$WORK/$2.rc.json" > /dev/null
}
# the kit LVS (inside kpex) names its database after the GDS up to the first dot: copies are $cell.*.gds
cp "$gds" "$WORK/$cell.orig.gds"
rc "$WORK/$cell.orig.gds" orig || die "the original did not extract"
# nets are matched by their terminals (device, position, terminal) and pin: kpex numbers them per run
key='import json, sys
def nets(p): return {" ".join(v["key"]): v["worst_ohm"] for v in json.load(open(p))["nets"].values()}'
python3 -c "$key
sys.exit(nets(sys.argv[1]) != nets(sys.argv[2]))" "$WORK/orig.rc.json" "$BUILD/rc/$cell/rc.json" \
  || die "the original extracted here differs from build/rc/$cell/rc.json"
what=$("$PYTHON_EXE" "$TOP/flow/klayout/damage.py" gds="$gds" out="$WORK/$cell.narrow.gds" cell=$cell op=narrow:Metal1,0.25) \
  || die "could not narrow a wire"
rc "$WORK/$cell.narrow.gds" narrow || die "the narrowed copy did not extract"
python3 - "$WORK/orig.rc.json" "$WORK/narrow.rc.json" <<PY || die "narrowed wire ($what) not seen in the extracted resistance"
$key
a, b = (nets(p) for p in sys.argv[1:])
if set(a) != set(b):
    sys.exit("the nets differ: %s" % sorted(set(a) ^ set(b)))
up = {n: (a[n], b[n]) for n in a if b[n] > a[n] * 1.2}
down = [n for n in a if b[n] < a[n] * 0.999]
if len(up) != 1 or down:
    sys.exit("rose: %s, fell: %s" % (up, down))
n, (x, y) = up.popitem()
print("net %s: worst resistance %.1f -> %.1f ohm" % (n, x, y))
PY
ok "$what: the net's extracted resistance rises, no other net changes by 20 %"
