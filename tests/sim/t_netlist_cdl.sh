#!/usr/bin/env bash
# The LVS netlists carry the device lines the kit LVS expects: every npn13G2 as a Q line
# with le/we, every rppd as an R line with w/l and $SUB, cap_cmim as a C line with w/l,
# and the latch has exactly the devices of the fixed topology. The substrate is the one
# global net sub! (the kit's name): .GLOBAL sub!, npn S pins, rppd $SUB= and the ptap1
# substrate terminal all on sub!, and no local SUB net anywhere. The checker is shown to
# catch a damaged CDL.
source "$(dirname "$0")/../lib.sh"
top=$TOP
out=$WORK
chk() {  # file cell -> 0 if fine
python3 - "$1" "$2" <<'PY'
import re, sys
path, cell = sys.argv[1], sys.argv[2]
txt = open(path).read()
lines = [l for l in txt.replace("\n+", " ").splitlines() if l and not l.startswith("*")]
bad = []
if not any(l.startswith(".subckt %s " % cell) for l in lines):
    bad.append("no .subckt " + cell)
if not any(l.split() == [".GLOBAL", "sub!"] for l in lines):
    bad.append("no .GLOBAL sub!")
for l in lines:
    t = l.split()
    if any(w.upper() == "SUB" for w in re.split(r"[\s=]+", l)):
        bad.append("local SUB net " + l)
    if "npn13G2" in t and not (t[0].startswith("Q") and "le=900e-9" in l and "we=70.0n" in l
                               and t.index("npn13G2") == 5 and t[4] == "sub!"):
        bad.append("npn line " + l)
    if "$[rppd]" in l or " rppd " in l:
        if not (t[0].startswith("R") and re.search(r" w=\S+ l=\S+", l) and "$SUB=sub!" in t):
            bad.append("rppd line " + l)
    if "ptap1" in t and not (t[0].startswith("R") and t[1:4] == ["VEE", "sub!", "ptap1"]):
        bad.append("ptap1 line " + l)
    if "cap_cmim" in t and not (t[0].startswith("C") and re.search(r" w=\S+ l=\S+", l)):
        bad.append("cmim line " + l)
    if t[0].startswith("X") and "npn13G2" in l:
        bad.append("X-prefixed device in CDL " + l)
if cell.startswith("ecl_dlatch"):
    names = sorted(l.split()[0] for l in lines if l[0] in "QRC")
    want = sorted(["QQ%d" % i for i in range(1, 8)] + ["RRT", "RRL1", "RRL2", "RT1"])
    if names != want:
        bad.append("latch devices %s" % names)
print("\n".join(bad[:3]))
sys.exit(1 if bad else 0)
PY
}
fail=0
sch=$(ls "$top/cells" | grep '^ecl_') || die "no cell folder in $top/cells"
for c in $sch; do
  "$top/sim/netlist.sh" $c "$out" || { echo "FAIL netlist $c"; fail=1; continue; }
  if chk "$out/$c.cdl" $c >/dev/null; then echo "ok   $c.cdl"; else echo "FAIL $c.cdl"; fail=1; fi
done
latch=ecl_dlatch_lo
# damaged: an X-prefixed npn (the simulation format) and a resistor without l=
sed -e 's/^QQ1 /XQ1 /' "$out/$latch.cdl" > "$out/bad1.cdl"
sed -e 's/ l=1.27e-06 b=0/ b=0/' "$out/$latch.cdl" > "$out/bad2.cdl"
# damaged substrate: a local SUB net on one npn, an rppd body off sub!, the ptap1 turned
# round, the .GLOBAL line lost (each cell its own substrate again)
sed -e 's/^QQ3 \(.*\) sub! npn13G2/QQ3 \1 SUB npn13G2/' "$out/$latch.cdl" > "$out/bad3.cdl"
sed -e 's/^RRL1 \(.*\)\$SUB=sub!/RRL1 \1$SUB=VEE/' "$out/$latch.cdl" > "$out/bad4.cdl"
sed -e 's/^RT1 VEE sub! ptap1/RT1 sub! VEE ptap1/' "$out/$latch.cdl" > "$out/bad5.cdl"
sed -e '/^\.GLOBAL sub!/d' "$out/ecl_msdff.cdl" > "$out/bad6.cdl"
for b in bad3 bad4 bad5; do
  cmp -s "$out/$b.cdl" "$out/$latch.cdl" && { echo "FAIL damage $b did not apply"; fail=1; }
done
cmp -s "$out/bad6.cdl" "$out/ecl_msdff.cdl" && { echo "FAIL damage bad6 did not apply"; fail=1; }
if chk "$out/bad6.cdl" ecl_msdff >/dev/null; then echo "FAIL checker passed damaged bad6.cdl"; fail=1; else echo "ok   checker catches bad6.cdl"; fi
for b in bad1 bad2 bad3 bad4 bad5; do
  if chk "$out/$b.cdl" $latch >/dev/null; then echo "FAIL checker passed damaged $b.cdl"; fail=1; else echo "ok   checker catches $b.cdl"; fi
done
exit $fail
