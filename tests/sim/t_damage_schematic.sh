#!/usr/bin/env bash
# Damaging a latch SCHEMATIC makes the benches fail; the good schematic passes the
# same functional checks and its whole bench (every check, the VCE monitor included). Damages (on a copy in the test's work folder):
#   swap   D and CK nets in ecl_dlatch_lo.sch  -> ecl_dlatch_lo bench: func_vs_verilog fails
#   cut    tail source: Q7 collector off ET    -> ecl_div2 bench (two such latches): func and div_fmax fail
source "$(dirname "$0")/../lib.sh"
top=$TOP
base=$WORK
fail=0
latch=ecl_dlatch_lo div=ecl_div2
copy() {  # fresh copy of the sources the netlister and the runner read
  rm -rf "$base/$1"; mkdir -p "$base/$1"
  cp -r "$top/cells" "$top/sim" "$base/$1/"
}
check() {  # tree, cell, corner, check name, want ok(true|false)
  tree=$1 cell=$2 chk=$3 want=$4
  local sch
  sch=$(ls "$tree/cells" | grep '^ecl_') || die "no cell in $tree/cells"
  for c in $sch; do "$tree/sim/netlist.sh" "$c" "$tree/build/netlist" || die "$c: the copy does not netlist"; done
  set +e
  python3 "$tree/sim/run.py" --cell "$cell" --corner typ --netlist "$tree/build/netlist/$cell.spice" \
    --out "$tree/build/sim/$cell" >/dev/null 2>&1
  rc=$?
  set -e
  # a functional check that could not even run (the damaged circuit has no operating
  # point: func_sim failed) counts as failed; a good copy must have run it and passed
  got=$(python3 -c "
import json
r = json.load(open('$tree/build/sim/$cell/result.json'))['checks']
c = r.get('$chk')
if c is None and '$chk'.startswith('func_') and r.get('func_sim', {}).get('ok') is False:
    print('false')
else:
    print('missing' if c is None else ('true' if c['ok'] else 'false'))")
  # a good copy must pass its WHOLE bench (VCE monitor included), not only this check
  if [ "$want" = true ] && [ $rc -ne 0 ]; then got="true-but-bench-rc=$rc"; fi
  if [ "$got" = "$want" ]; then echo "ok   $(basename $tree) $cell $chk ok=$got"; else echo "FAIL $(basename $tree) $cell $chk ok=$got (want $want)"; fail=1; fi
}
# good copy
copy good
check "$base/good" $latch func_vs_verilog true
check "$base/good" $div func_vs_verilog true
check "$base/good" $div div_fmax true
# swap D and CK on the active-low latch: Q1's base label D <-> Q6's base label CK
copy swap
f=$base/swap/cells/$latch/$latch.sch
python3 - "$f" <<'PY'
import re, sys
p = sys.argv[1]; s = open(p).read()
s2 = re.sub(r"lab=D}", "lab=@@}", s); s2 = re.sub(r"lab=CK}", "lab=D}", s2); s2 = s2.replace("lab=@@}", "lab=CK}")
assert s2 != s; open(p, "w").write(s2)
PY
check "$base/swap" $latch func_vs_verilog false
# cut the tail source: the tail npn's collector goes to a dangling net
copy cut
f=$base/cut/cells/$latch/$latch.sch
python3 - "$f" "$base/cut/cells/ecl_dlatch_hi/ecl_dlatch_hi.sch" <<'PY'
import sys
for p in sys.argv[1:]:
    s = open(p).read().split("\n")
    # the label on Q7's collector is the first label after the Q7 instance line
    i = [k for k, l in enumerate(s) if "name=Q7 " in l][0]
    assert "lab=ET}" in s[i + 1], s[i + 1]
    s[i + 1] = s[i + 1].replace("lab=ET}", "lab=ET_CUT}")
    open(p, "w").write("\n".join(s))
PY
check "$base/cut" $div func_vs_verilog false
check "$base/cut" $div div_fmax false
exit $fail
