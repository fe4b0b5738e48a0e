#!/usr/bin/env bash
# Every verdict file is its own run's: removed before the run, written whole, and a crash, a
# stop, or a missing or garbled file reads as FAIL, never as the previous run's result.
#  (1) the rule every verdict runs under (flow/verdict.mk): exit 0 or 1 with the file keeps
#      it; exit 2 with a file, a killed run, or exit 0 without a file leave none and stop make;
#  (2) a bench, through the real make rule (sim/sim.mk) on a copy of its run folder holding
#      an earlier PASS, run by a copy of sim/ with a planted crash
#      (tests/cases/harness/bench_crash.patch): no result, the exit code kept, and the
#      bench table, the figures and the README's corner reader all say FAIL;
#  (3) the DRC of every cell (flow/drc_batch.py under the same rule as the Makefile's), a copy
#      with a planted crash (tests/cases/harness/drc_batch_crash.patch), on copies of two cells
#      whose earlier drc.json said clean: none is left, and flow/status.py says FAIL;
#  (4) the block step, through the real make rule (flow/block.mk) on a copy of the routed
#      block with its router summary garbled: block.json is gone and make stops; and
#      flow/openroad/block_status.py on copies with the pin access report cut short, LVS's
#      verdict missing and DRC's garbled says "not clean", naming each.
source "$(dirname "$0")/../lib.sh"
command -v patch > /dev/null || die "patch is not installed (.ci/run installs it)"
mk() { make --no-print-directory -s "$@"; }

# (1) the rule itself
cat > "$WORK/rule.mk" <<EOF
include $TOP/flow/verdict.mk
$WORK/v/%.json:
	@mkdir -p \$(@D); \$(call VERDICT,\$(CMD))
EOF
verdict_case() {  # NAME WANT(kept|gone) CMD: a stale file first, then the rule
  local name=$1 want=$2 cmd=$3 rc
  mkdir -p "$WORK/v"; echo '{"earlier": "PASS"}' > "$WORK/v/$name.json"; touch -d @0 "$WORK/v/$name.json"
  set +e; mk -B -f "$WORK/rule.mk" CMD="$cmd" "$WORK/v/$name.json" > "$WORK/v/$name.log" 2>&1; rc=$?; set -e
  if [ "$want" = kept ]; then
    [ "$rc" -eq 0 ] && grep -q this-run "$WORK/v/$name.json" || die "rule: $name: exit $rc, $(cat "$WORK/v/$name.json" 2>&1)"
  else
    [ "$rc" -ne 0 ] && [ ! -e "$WORK/v/$name.json" ] || die "rule: $name: make exit $rc, file $(ls "$WORK/v/$name.json" 2>&1)"
  fi
  ok "rule: $name: verdict $want (make exit $rc)"
}
verdict_case clean kept 'sh -c "echo this-run > $@; exit 0"'
verdict_case violations kept 'sh -c "echo this-run > $@; exit 1"'
verdict_case crash_after_write gone 'sh -c "echo this-run > $@; exit 2"'
verdict_case killed gone 'sh -c "echo this-run > $@; kill -KILL \$$$$"'
verdict_case silent gone 'sh -c "exit 0"'

# (2) a bench
cell=ecl_dlatch_lo corner=typ
run=$WORK/sim/${cell}_$corner
[ -f "$BUILD/sim/${cell}_$corner/result.json" ] || die "no $BUILD/sim/${cell}_$corner/result.json (make sim)"
mkdir -p "$run"; cp "$BUILD/sim/${cell}_$corner/result.json" "$run/"   # the earlier run's PASS
mkdir -p "$WORK/tree"; cp -r "$TOP/sim" "$WORK/tree/"; ln -s "$TOP/cells" "$WORK/tree/cells"
patch -s -d "$WORK/tree" -p1 < "$TOP/tests/cases/harness/bench_crash.patch" || die "the bench patch does not apply"
printf '#!/bin/sh\n# the runner of the patched copy in place of sim/run.py\nshift\nexec python3 "%s" "$@"\n' \
  "$WORK/tree/sim/run.py" > "$WORK/crashpy"; chmod +x "$WORK/crashpy"
mk -C "$TOP" SIM_DIR="$WORK/sim" SIM_PY="$WORK/crashpy" "$run/rc" > "$WORK/bench.log" 2>&1 || die "make could not run the bench rule"
[ ! -e "$run/result.json" ] || die "the crashed bench left a result: the earlier run's PASS"
[ "$(cat "$run/rc")" -gt 1 ] || die "the crashed bench's exit code reads $(cat "$run/rc")"
set +e; python3 "$TOP/sim/report.py" --dir "$WORK/sim" --cells $cell --corners $corner > "$WORK/report.txt" 2>&1; rc=$?; set -e
[ "$rc" -eq 1 ] && grep -q "| $cell | $corner | FAIL: .*exited" "$WORK/report.txt" || die "the bench table: exit $rc, $(grep "| $cell" "$WORK/report.txt")"
python3 - "$WORK" $cell $corner <<'PY' || die "a reader took the crashed bench for a pass"
import os, sys
work, cell, corner = sys.argv[1:]
top = os.environ.get("TOP") or os.getcwd()
sys.path[:0] = [os.path.join(top, "flow"), os.path.join(top, "sim")]
import figures, corners_doc
f, why = figures.bench_figures(work, {"dir": "sim", "cell": cell, "corner": corner, "key": "i_vee_mA"})
assert f is None and "exited" in why, (f, why)
v = corners_doc.cell_value(os.path.join(work, "sim"), cell, corner, "i_vee_mA", "%.2f")
assert v.startswith("FAIL"), v
print("figures: %s; README corner table: %s" % (why, v))
PY
ok "a crashed bench: no result, exit $(cat "$run/rc") kept; the table, the figures and the corner table say FAIL"
# the same folder with the earlier PASS back but this run's exit code: still FAIL
cp "$BUILD/sim/${cell}_$corner/result.json" "$run/"
set +e; python3 "$TOP/sim/report.py" --dir "$WORK/sim" --cells $cell --corners $corner > "$WORK/report2.txt" 2>&1; rc=$?; set -e
[ "$rc" -eq 1 ] || die "an earlier PASS beside this run's crash reads as a pass"
ok "an earlier PASS beside this run's crash reads FAIL"

# (3) the DRC of every cell
cells="ecl_fill ecl_tap"
args=""
for c in $cells; do
  mkdir -p "$WORK/cells/$c"; cp "$BUILD/cells/$c/$c.gds" "$BUILD/cells/$c/gen.txt" "$BUILD/cells/$c/lvs.json" "$WORK/cells/$c/"
  echo "{\"cell\": \"$c\", \"errors\": 0, \"by_rule\": {}, \"deck\": \"an earlier run\"}" > "$WORK/cells/$c/drc.json"
  args="$args $c=$WORK/cells/$c/$c.gds"
done
python3 "$TOP/flow/status.py" "$WORK" $cells > /dev/null || die "the copies do not read clean before the crash"
mkdir -p "$WORK/tree/flow"; cp "$TOP/flow/drc_batch.py" "$TOP/flow/drc.py" "$WORK/tree/flow/"
patch -s -d "$WORK/tree" -p1 < "$TOP/tests/cases/harness/drc_batch_crash.patch" || die "the DRC patch does not apply"
cat > "$WORK/drc.mk" <<EOF
include $TOP/flow/verdict.mk
$WORK/drc/drc_batch.json:
	@mkdir -p \$(@D); \$(call VERDICT,$PYTHON_EXE $WORK/tree/flow/drc_batch.py \$(@D) $BUILD/rules.json $args)
EOF
set +e; mk -f "$WORK/drc.mk" "$WORK/drc/drc_batch.json" > "$WORK/drc.log" 2>&1; rc=$?; set -e
[ "$rc" -ne 0 ] || die "make went on after the DRC batch crashed"
for c in $cells; do [ ! -e "$WORK/cells/$c/drc.json" ] || die "$c: the earlier run's clean drc.json is still there"; done
set +e; python3 "$TOP/flow/status.py" "$WORK" $cells > "$WORK/status.txt" 2>&1; rc=$?; set -e
[ "$rc" -eq 1 ] && grep -q "no drc.json" "$WORK/status.txt" || die "status after the crash: exit $rc, $(cat "$WORK/status.txt")"
ok "a crashed DRC batch: make stops, no cell keeps its earlier drc.json, status says FAIL"
grep -q 'call VERDICT,$(PYTHON_EXE) flow/drc_batch.py' "$TOP/Makefile" || die "the Makefile's DRC batch does not run under VERDICT"

# (4) the block step
B=$BUILD/block
[ -f "$B/block.json" ] || die "no $B/block.json (make block)"
copy_block() {  # what block.json is made from, and what that is made from, times kept (make remakes nothing else)
  mkdir -p "$1/route"
  cp -a "$B"/{site.lef,ecl_block.gds,ecl_block.cdl,png.stamp,lef_check.json,drc.json,lvs.json,block.json} "$B"/time.* "$1/"
  cp -a "$B"/route/{ecl_block.def,pin_access.rpt,summary.txt} "$1/route/"
}
copy_block "$WORK/block"
python3 "$TOP/flow/openroad/block_status.py" "$WORK/block" ecl_block > /dev/null || die "the copy of the block is not clean to start with"
sed -i 's/^drt_violations = .*/drt_violations = many/' "$WORK/block/route/summary.txt"
set +e; mk -C "$TOP" BLOCK_DIR="$WORK/block" -W "$WORK/block/lvs.json" "$WORK/block/block.json" > "$WORK/block.log" 2>&1; rc=$?; set -e
[ "$rc" -ne 0 ] && [ ! -e "$WORK/block/block.json" ] || die "a crashed block step: make exit $rc, block.json $(ls "$WORK/block/block.json" 2>&1)"
grep -q "block.json: the check did not finish" "$WORK/block.log" || die "make does not say why: $(tail -3 "$WORK/block.log")"
ok "a crashed block step (its router summary garbled): block.json gone, make stops"
block_case() {  # NAME WORDS CMD: a clean copy of the block, damaged by CMD, reads not clean naming WORDS
  local name=$1 words=$2 cmd=$3 rc
  rm -rf "$WORK/b_$name"; copy_block "$WORK/b_$name"; (cd "$WORK/b_$name" && eval "$cmd")
  set +e; python3 "$TOP/flow/openroad/block_status.py" "$WORK/b_$name" ecl_block > "$WORK/b_$name.txt" 2>&1; rc=$?; set -e
  [ "$rc" -eq 1 ] && grep -q "not clean: .*$words" "$WORK/b_$name.txt" || die "block: $name: exit $rc, $(tail -2 "$WORK/b_$name.txt")"
  python3 -c "import json,sys; s=json.load(open(sys.argv[1])); sys.exit(s['clean'])" "$WORK/b_$name/block.json" \
    || die "block: $name: block.json says clean"
  ok "block: $name: not clean ($(grep 'not clean' "$WORK/b_$name.txt" | head -1))"
}
block_case pin_access_cut "cut short" 'sed -i "\$d" route/pin_access.rpt'
block_case lvs_missing "no lvs.json" 'rm lvs.json'
block_case drc_garbled "drc.json is garbled" 'python3 -c "import json; d=json.load(open(\"drc.json\")); d[\"by_rule\"]={\"M1.b\": 1}; json.dump(d, open(\"drc.json\",\"w\"))"'
