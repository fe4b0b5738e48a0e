#!/usr/bin/env bash
# The list of figures not yet met (flow/figures.py, tech/targets.json and cells/*/targets.json, reports/figures.md):
# the committed table equals the regenerated one; a missing measurement is a row not met,
# never a skipped one; `release` refuses naming the rows not met and passes when all are met;
# a changed committed table and a target made unreachable are caught.
source "$(dirname "$0")/../lib.sh"
F="python3 $TOP/flow/figures.py"
# the table as the build measures it now (not a copy an earlier make left behind)
$F table --md "$WORK/figures.md" --json "$WORK/figures.json" > /dev/null || die "the table cannot be written"
$F compare --committed "$TOP/reports/figures.md" || die "reports/figures.md differs from the regenerated table"
ok "committed table equals the regenerated one"
# no build at all: every row measured from the build is printed as not met (the CI time
# keeps its committed record)
mkdir -p "$WORK/empty"
$F unmet --build "$WORK/empty" > "$WORK/empty.txt" || die "figures.py unmet failed"
$F targets > "$WORK/targets.json" || die "figures.py targets failed"
ids=$(python3 -c "import json;print(' '.join(r['id'] for r in json.load(open('$WORK/targets.json'))['targets'] if r['measure']['kind'] != 'ci'))")
need_list "rows measured from the build" $ids
for id in $ids; do grep -q "^  NOT MET $id:" "$WORK/empty.txt" || die "with no build, $id is not printed as not met"; done
ok "no build: all $(echo $ids | wc -w) rows measured from the build are not met"
# release refuses, naming every row not met (the list holds rows that are never met while
# they are listed: a check without a damaged case)
set +e; msg=$($F release 2>&1); rc=$?; set -e
$F unmet > "$WORK/unmet.txt" || die "figures.py unmet failed"
unmet=$(grep -c "^  NOT MET " "$WORK/unmet.txt" || true)
[ "$unmet" -gt 0 ] || die "the list holds no row not met: the refusal cannot be shown"
[ "$rc" -eq 1 ] || die "release did not refuse with $unmet rows not met (exit $rc)"
for id in $(sed -n 's/^  NOT MET \([^:]*\):.*/\1/p' "$WORK/unmet.txt"); do
  grep -q "$id" <<< "$msg" || die "release did not name $id"
done
ok "release refuses, naming the $unmet rows not met"
# release passes on targets that are all met (the met rows of the real list)
python3 - "$WORK/targets.json" "$WORK/figures.json" "$WORK/met.json" <<'PY'
import json, sys
t = json.load(open(sys.argv[1])); met = {r["id"] for r in json.load(open(sys.argv[2])) if r["met"]}
assert met, "no met row to test with"
t["targets"] = [r for r in t["targets"] if r["id"] in met]
json.dump(t, open(sys.argv[3], "w"))
PY
$F release --targets "$WORK/met.json" || die "release refused a list whose rows are all met"
ok "release passes when every row is met"
# a met row made unreachable is not met, and the committed table then differs
python3 - "$WORK/targets.json" "$WORK/figures.json" "$WORK/hard.json" <<'PY'
import json, sys
t = json.load(open(sys.argv[1])); met = [r["id"] for r in json.load(open(sys.argv[2])) if r["met"]]
row = next(r for r in t["targets"] if r["id"] == met[0])
row.pop("limit", None); row["op"] = ">="; row["target"] = 1e9
json.dump(t, open(sys.argv[3], "w"))
print(met[0])
PY
id=$(python3 -c "import json;print([r['id'] for r in json.load(open('$WORK/figures.json')) if r['met']][0])")
grep -q "NOT MET $id:" <<< "$($F unmet --targets "$WORK/hard.json")" || die "an unreachable target on $id is reported met"
set +e; $F compare --targets "$WORK/hard.json" --committed "$TOP/reports/figures.md" > /dev/null 2>&1; rc=$?; set -e
[ "$rc" -eq 1 ] || die "a table with $id flipped compares equal (exit $rc)"
ok "an unreachable target is not met and the committed table no longer compares equal"
# make bench's view: the Speed, Area and Generator sections' rows, one line each beside the
# target; a section no row cites exits 2
$F show --source Speed --source Area --source Generator > "$WORK/show.txt" || die "figures.py show failed"
n=$(python3 -c "import json;print(sum(1 for r in json.load(open('$WORK/figures.json')) if r['source'].endswith(('(Speed)', '(Area)', '(Generator)'))))")
[ "$n" -gt 0 ] || die "no row cites Speed, Area or Generator"
[ "$(wc -l < "$WORK/show.txt")" -eq "$n" ] || die "show printed $(wc -l < "$WORK/show.txt") lines for $n rows"
grep -q "ecl_div2 area .*target <= 1000 um2" "$WORK/show.txt" || die "show does not print the divider's area beside its target"
set +e; $F show --source "No such section" > /dev/null 2>&1; rc=$?; set -e
[ "$rc" -eq 2 ] || die "show of a section no row cites exits $rc, not 2"
ok "show prints each Speed, Area and Generator figure beside its target; an unknown section is an error"
# every row follows docs/specification.md: a copy stating one target otherwise, a copy without
# one row, and a row citing anything but a section of it are each refused
spec=$TOP/docs/specification.md
sed 's/^| demux12-energy | <= 1.0 pJ\/bit |/| demux12-energy | <= 1.1 pJ\/bit |/' "$spec" > "$WORK/spec_changed.md"
! cmp -s "$spec" "$WORK/spec_changed.md" || die "the specification damage did not apply"
grep -v '^| area-latch |' "$spec" > "$WORK/spec_short.md"
for damaged in spec_changed spec_short; do
  set +e; msg=$($F targets --spec "$WORK/$damaged.md" 2>&1 >/dev/null); rc=$?; set -e
  [ "$rc" -eq 2 ] && grep -q "do not follow the specification" <<< "$msg" || die "$damaged: exit $rc ($msg)"
done
$F targets > /dev/null || die "the library's targets do not follow its specification"
python3 - "$TOP/tech/targets.json" "$WORK/foreign_targets.json" <<'PY'
import json, sys
t = json.load(open(sys.argv[1]))
t["targets"][0]["source"] = "notes.md, section 12"
json.dump(t, open(sys.argv[2], "w"))
PY
set +e; msg=$(python3 -c "
import sys; sys.path.insert(0, '$TOP/flow'); import figures, json
figures.check_sources(json.load(open('$WORK/foreign_targets.json'))['targets'], '$spec')" 2>&1); rc=$?; set -e
[ "$rc" -eq 2 ] && grep -q "is no section of specification.md" <<< "$msg" || die "a row citing another file than the specification: exit $rc ($msg)"
ok "a changed target, a missing row and a row citing another file than the specification are refused; the library's rows follow the specification"
# every check without a damaged case is a row of the list, and docs/signoff.md counts them as
# listed; a copy of it stating one more is caught
n=$(python3 -c "import json;print(len(json.load(open('$TOP/tests/undamaged.json'))['checks']))")
rows=$(grep -c "^| undamaged-" "$TOP/reports/figures.md" || true)
[ "$rows" -eq "$n" ] || die "tests/undamaged.json lists $n checks, reports/figures.md $rows rows"
states() { grep -q "\*\*$2 checks do not yet\*\*" "$1"; }
states "$TOP/docs/signoff.md" "$n" || die "docs/signoff.md does not say that $n checks have no damaged case yet"
sed "s/\*\*$n checks do not yet\*\*/**$((n + 1)) checks do not yet**/" "$TOP/docs/signoff.md" > "$WORK/signoff.md"
! states "$WORK/signoff.md" "$n" || die "a signoff.md stating $((n + 1)) checks reads as stating $n"
ok "the $n checks without a damaged case are rows of the list, and docs/signoff.md says so (a copy saying $((n + 1)) is caught)"
