#!/usr/bin/env bash
# Every figure typed in README.md and docs/*.md (the specification aside: it states limits) is
# its run's (flow/doc_figures.py): a marked figure equals what the build's file gives, a run
# tag names a commit that exists and a make target the Makefile has, and a number with a unit
# is one or the other. Shown failing on: a copy with one figure changed, a build missing the
# figure's bench, a build whose bench result is garbled, an unmarked figure planted in a copy,
# and run tags naming a commit that does not exist and a make target that does not.
source "$(dirname "$0")/../lib.sh"
DOCS=("$TOP/README.md")
for f in "$TOP"/docs/*.md; do [ "$(basename "$f")" = specification.md ] || DOCS+=("$f"); done
need_list "docs" "${DOCS[@]}"
DF() { python3 "$TOP/flow/doc_figures.py" "$@"; }
expect() {  # expect RC PATTERN WHAT -- ARGS...: doc_figures exits RC and says PATTERN
  local want=$1 pat=$2 what=$3; shift 4
  set +e; msg=$(DF "$@" 2>&1); rc=$?; set -e
  [ "$rc" -eq "$want" ] && grep -q -- "$pat" <<< "$msg" || die "$what: exit $rc, want $want and /$pat/ ($msg)"
  ok "$what: exit $rc ($(grep -m1 -- "$pat" <<< "$msg" | cut -c1-160))"
}
DF --check "${DOCS[@]}" --build "$BUILD" || die "a doc's figure differs from its run's (make readme)"
ok "every figure of ${#DOCS[@]} docs matches the build"
n=$(grep -o '<!-- fig:' "${DOCS[@]}" | wc -l)
[ "$n" -ge 100 ] || die "only $n figure markers in the docs: the check would hold little"

# the cells come from the docs' own markers (a cell's story is its folder)
key=$(grep -o '<!-- fig:bench:sim:[a-z0-9_]*:wcs:[^ ]* -->' "$TOP/README.md" | head -1 | sed 's/<!-- fig:\(.*\) -->/\1/')
cell=$(cut -d: -f3 <<< "$key")
[ -n "$cell" ] || die "the README has no schematic bench figure at wcs"
run=${cell}_typ
[ -n "$(grep -o "<!-- fig:bench:sim:$cell:typ:" "$TOP/README.md")" ] || die "the README reads no typ figure of $cell"

# (a) one figure changed in a copy of the README
cp "$TOP/README.md" "$WORK/README.md"
python3 - "$WORK/README.md" "$key" <<'PY'
import sys
p, key = sys.argv[1:]
t = open(p).read()
m = "<!-- fig:%s -->" % key
i = t.index(m) + len(m)
j = t.index("<!-- /fig -->", i)
open(p, "w").write(t[:i] + "9.999" + t[j:])
PY
cmp -s "$TOP/README.md" "$WORK/README.md" && die "the changed copy is not changed"
expect 1 "figure $key reads '9.999'" "a README with one figure changed" -- --check "$WORK/README.md" --build "$BUILD"

# a build of links to the real one, with the bench the figure reads replaced
fake_build() {  # fake_build DIR: DIR/<x> -> BUILD/<x>, DIR/sim a folder of links but $run
  mkdir -p "$1/sim"
  for x in "$BUILD"/*; do [ "$(basename "$x")" = sim ] || ln -s "$x" "$1/"; done
  for x in "$BUILD"/sim/*; do [ "$(basename "$x")" = "$run" ] || ln -s "$x" "$1/sim/"; done
}
# (b) a missing source: no $run bench; --write leaves the file as it was
fake_build "$WORK/b_missing"
expect 2 "$run" "a build without the bench $run" -- --check "$TOP/README.md" --build "$WORK/b_missing"
cp "$TOP/README.md" "$WORK/README.w.md"
expect 2 "$run" "--write from that build" -- --write "$WORK/README.w.md" --build "$WORK/b_missing"
cmp -s "$TOP/README.md" "$WORK/README.w.md" || die "--write from a broken build changed the file"
[ ! -e "$WORK/README.w.md.tmp" ] || die "--write from a broken build left a temporary file"
# (c) a garbled source: the bench's result.json cut short
fake_build "$WORK/b_garbled"
mkdir "$WORK/b_garbled/sim/$run"
cp "$BUILD/sim/$run/rc" "$WORK/b_garbled/sim/$run/"
head -c 200 "$BUILD/sim/$run/result.json" > "$WORK/b_garbled/sim/$run/result.json"
expect 2 "$run" "a garbled result.json of $run" -- --check "$TOP/README.md" --build "$WORK/b_garbled"
# a garbled status table: the sites of the cell the first status figure reads
scell=$(grep -o '<!-- fig:status:[a-z0-9_]*:sites:' "$TOP/docs/cells-and-status.md" | head -1 | cut -d: -f3)
[ -n "$scell" ] || die "docs/cells-and-status.md reads no sites from the status table"
fake_build "$WORK/b_status"
rm "$WORK/b_status/status.md"; sed "s/^| $scell | [0-9]* x /| $scell | many x /" "$BUILD/status.md" > "$WORK/b_status/status.md"
cmp -s "$BUILD/status.md" "$WORK/b_status/status.md" && die "the garbled status table is not garbled"
expect 2 "not a number" "a status table with a garbled row ($scell)" -- --check "$TOP/docs/cells-and-status.md" --build "$WORK/b_status"

# (d) an unmarked figure planted in a copy
cp "$TOP/docs/block.md" "$WORK/block.md"
printf '\nThe block routes in 42.5 ps per net.\n' >> "$WORK/block.md"
expect 1 "'42.5 ps' is neither generated" "a figure typed with no marker and no run tag" -- --check "$WORK/block.md" --build "$BUILD"

# (e) run tags naming a commit that does not exist, and a make target that does not
sed 's/(make block, commit [0-9a-f]*)/(make block, commit 0123456789abcdef0123)/' "$TOP/docs/block.md" > "$WORK/block_commit.md"
cmp -s "$TOP/docs/block.md" "$WORK/block_commit.md" && die "the tag of the copy is not changed"
expect 1 "commit 0123456789abcdef0123, which does not exist" "a run tag naming no commit" -- --check "$WORK/block_commit.md" --build "$BUILD"
sed 's/(make block, commit/(make blok, commit/' "$TOP/docs/block.md" > "$WORK/block_target.md"
expect 1 "make target 'blok'" "a run tag naming no make target" -- --check "$WORK/block_target.md" --build "$BUILD"

# an unknown key is bad input
sed '0,/<!-- fig:status:/s//<!-- fig:statuz:/' "$TOP/docs/cells-and-status.md" > "$WORK/cells.md"
expect 2 "unknown figure key 'statuz:" "an unknown figure key" -- --check "$WORK/cells.md" --build "$BUILD"
ok "doc figures match their runs; a changed figure, a missing or garbled source, an unmarked figure and a bad run tag fail"
