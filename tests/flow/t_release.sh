#!/usr/bin/env bash
# The list is complete and `make release` refuses while it holds a row: a copy of the
# project's sources (the build beside it is this build) gets one unmet row planted of each
# kind the list holds: a measured figure past its target, a cell, a view, a corner and a
# damage class the specification promises and no build makes, a listed failing test case,
# a check without a damaged case and a finding. `make release` in the copy refuses, naming
# each; the command CI runs at the end of every run (.ci/run) prints each as not met; the
# copy without the planted rows names none of them.
source "$(dirname "$0")/../lib.sh"
T=$WORK/tree
mkdir -p "$T"
# the sources make release reads, their times kept (so that make remakes nothing), and the build
cp -a "$TOP"/Makefile "$TOP"/flow "$TOP"/sim "$TOP"/cells "$TOP"/tech "$TOP"/.ci "$T"/
mkdir -p "$T"/docs "$T"/tests "$T"/reports
cp -a "$TOP"/docs/specification.md "$T"/docs/
cp -a "$TOP"/tests/undamaged.json "$TOP"/tests/misses.json "$T"/tests/
cp -a "$TOP"/reports/ci_time.json "$T"/reports/ 2>/dev/null || true
ln -s "$BUILD" "$T"/build
# `make release` there; figures and liberty, its prerequisites, are this build's (-o: not remade)
release() { set +e; make -s --no-print-directory -C "$T" -o figures -o liberty release > "$WORK/$1.txt" 2>&1; rc=$?; set -e; }
ci_unmet() {  # the last command of .ci/run's finish, as CI runs it, from the copy
  local cmd
  cmd=$(grep -o 'python3 flow/figures.py unmet' "$T/.ci/run") || die ".ci/run does not print the rows not met"
  (cd "$T" && $cmd) > "$WORK/$1.txt" || die "$cmd failed in the copy"
}
PLANTED="area-latch cell-ecl_planted_gate view-planted-view corner-planted_hot-rc damage-z miss-planted-case undamaged-planted-check finding-planted"
release clean
ci_unmet clean_unmet
for id in $PLANTED; do
  ! grep -q -- "$id\b" "$WORK/clean.txt" || die "the copy before planting names $id"
done
grep -q "^  NOT MET " "$WORK/clean_unmet.txt" || die "CI printed no row not met"
ok "the copy before planting: release ${rc}, and none of the planted rows is named"
# plant: one row of each kind
python3 - "$T" <<'PY'
import json, os, re, sys
t = sys.argv[1]
def edit(path, f):
    p = os.path.join(t, path); s = open(p).read(); n = f(s)
    assert n != s, path + " unchanged"
    open(p, "w").write(n)
# a measured figure past its target: the latch's area limit (specification and targets alike)
edit("docs/specification.md", lambda s: s.replace("| area-latch | <= 500 um2 |", "| area-latch | <= 100 um2 |"))
edit("cells/ecl_dlatch_lo/targets.json", lambda s: s.replace('"target": 500', '"target": 100'))
# a cell, a view, a corner and a damage class promised and not built
edit("docs/specification.md", lambda s: s.replace("| ecl_mux2_2 |", "| ecl_planted_gate | planted | planted |\n| ecl_mux2_2 |"))
edit("docs/specification.md", lambda s: s.replace("| gds |", "| planted-view | planted | planted |\n| gds |"))
edit("docs/specification.md", lambda s: s.replace("| typ_vh |", "| planted_hot | hbt_wcs / res_wcs / cap_wcs | 150 C | 1.00 x VEE | wcs | - | - | sample in CI | - |\n| typ_vh |"))
edit("docs/specification.md", lambda s: s.replace("| a1 | spacing", "| z | planted damage | planted |\n| a1 | spacing"))
# a listed failing test case, a check without a damaged case, a finding
def add(path, key, row):
    p = os.path.join(t, path); d = json.load(open(p)); d[key].append(row); json.dump(d, open(p, "w"), indent=1)
add("tests/misses.json", "misses", {"id": "planted-case", "test": "tests/flow/t_planted.sh", "case": "planted", "why": "planted"})
add("tests/undamaged.json", "checks", {"id": "planted-check", "where": "tests/flow/t_planted.sh", "missing": "planted"})
add("tech/targets.json", "targets", {"id": "finding-planted", "what": "a planted finding", "op": "<=", "target": 0,
    "unit": "findings", "measure": {"kind": "finding", "finding": "planted"}, "source": "docs/specification.md (Checks)"})
PY
release planted
[ "$rc" -ne 0 ] || die "make release did not refuse with the planted rows (exit 0)"
[ ! -e "$BUILD/release/urchin_slices.tar.gz" ] || [ "$BUILD/release/urchin_slices.tar.gz" -ot "$WORK/planted.txt" ] \
  || die "make release refused and still wrote its package"
ci_unmet planted_unmet
for id in $PLANTED; do
  grep -q -- "$id\b" "$WORK/planted.txt" || die "make release refused without naming the planted row $id"
  grep -q "^  NOT MET $id:" "$WORK/planted_unmet.txt" || die "CI's list does not print the planted row $id"
done
ok "make release refuses naming each planted row, and CI prints each: $PLANTED"
