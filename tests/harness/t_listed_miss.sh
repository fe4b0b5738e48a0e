#!/usr/bin/env bash
# A listed miss (tests/misses.json; tests/lib.sh listed_miss, tests/testlib.py
# Checks.listed_miss): a listed case that fails is recorded and its test goes on; one that
# passes, one not listed, and one listed for another test each stop their test; the record
# makes a row of the list of figures not yet met that is never met, and a listed miss that no
# run recorded is a row too. Fixtures: tests/cases/harness/miss/.
source "$(dirname "$0")/../lib.sh"
F=$TOP/tests/cases/harness/miss
cat > "$WORK/misses.json" <<JSON
{"misses": [
 {"id": "planted-fails", "test": "tests/cases/harness/miss/listed_fails.sh", "case": "one is two", "why": "planted"},
 {"id": "planted-passes", "test": "tests/cases/harness/miss/listed_passes.sh", "case": "one is one", "why": "planted"},
 {"id": "planted-py-fails", "test": "tests/cases/harness/miss/listed_fails.py", "case": "one is two", "why": "planted"},
 {"id": "planted-py-passes", "test": "tests/cases/harness/miss/listed_passes.py", "case": "one is one", "why": "planted"},
 {"id": "planted-never-run", "test": "tests/cases/harness/miss/none.sh", "case": "never reached", "why": "planted"}
]}
JSON
export MISSES_FILE=$WORK/misses.json MISS_DIR=$WORK/misses
run() {  # run NAME FIXTURE: its exit code in $rc, its output in $WORK/NAME.txt
  set +e
  case "$2" in *.py) TEST_WORK=$WORK/$1 python3 "$F/$2" ;; *) TEST_WORK=$WORK/$1 bash "$F/$2" ;; esac > "$WORK/$1.txt" 2>&1
  rc=$?; set -e
}
run fails listed_fails.sh
[ "$rc" -eq 0 ] && grep -q "^MISS (listed) planted-fails" "$WORK/fails.txt" && grep -q "^ok: went on" "$WORK/fails.txt" \
  || die "a listed failing case: exit $rc, $(tail -1 "$WORK/fails.txt")"
python3 -c "import json,sys; r=json.load(open(sys.argv[1])); sys.exit(r['id']!='planted-fails' or r['test']!='tests/cases/harness/miss/listed_fails.sh')" \
  "$MISS_DIR/planted-fails.json" || die "the listed miss left no record of its own"
ok "a listed failing case is recorded and the test goes on"
run pyfails listed_fails.py
[ "$rc" -eq 0 ] && [ -f "$MISS_DIR/planted-py-fails.json" ] || die "a listed failing Python case: exit $rc, $(tail -1 "$WORK/pyfails.txt")"
ok "the same in a Python test"
for c in "passes listed_passes.sh" "unlisted unlisted.sh" "other other_test.sh" "pypasses listed_passes.py"; do
  set -- $c
  run "$1" "$2"
  [ "$rc" -ne 0 ] && ! grep -q "^ok: went on" "$WORK/$1.txt" || die "$2: the test went on (exit $rc)"
  ok "$2 stops its test: $(grep -m1 -E 'FAIL' "$WORK/$1.txt")"
done
[ ! -f "$MISS_DIR/planted-passes.json" ] && [ ! -f "$MISS_DIR/planted-py-passes.json" ] || die "a passing case left a miss record"
# the rows: each listed miss is a row never met; a recorded one says it fails, an unrecorded one that it was not run
python3 "$TOP/flow/figures.py" table --misses "$MISSES_FILE" --miss-dir "$MISS_DIR" --md "$WORK/fig.md" --json "$WORK/fig.json" > /dev/null
for id in planted-fails planted-passes planted-py-fails planted-py-passes planted-never-run; do
  grep -q "^| miss-$id | .* | \*\*no\*\* |" "$WORK/fig.md" || die "no unmet row miss-$id"
done
grep -q "^| miss-planted-fails | .*fails as listed" "$WORK/fig.md" && grep -q "^| miss-planted-never-run | .*not run in this build" "$WORK/fig.md" \
  || die "the rows do not say which miss was recorded"
ok "every listed miss is a row not met, recorded or not"
