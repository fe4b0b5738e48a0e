#!/usr/bin/env bash
# Datasheets (flow/datasheet.py): docs/cells/<cell>.md for every laid-out cell, equal to the
# regenerated ones, each with its picture committed; a datasheet whose figure was changed by
# hand no longer compares equal, and one for a cell with no build stops with an error.
source "$(dirname "$0")/../lib.sh"
for c in $CELLS; do
  [ -f "$BUILD/docs/cells/$c.md" ] || die "no regenerated datasheet for $c (make datasheets)"
  cmp -s "$TOP/docs/cells/$c.md" "$BUILD/docs/cells/$c.md" || die "docs/cells/$c.md differs from the regenerated one (make views)"
  [ -s "$TOP/docs/cells/img/$c.png" ] || die "docs/cells/img/$c.png is missing"
  grep -q "](img/$c.png)" "$TOP/docs/cells/$c.md" || die "the datasheet of $c shows no picture"
  grep -q "^| \[$c\]($c.md)" "$TOP/docs/cells/README.md" || die "docs/cells/README.md does not index $c"
done
cmp -s "$TOP/docs/cells/README.md" "$BUILD/docs/cells/README.md" || die "docs/cells/README.md differs from the regenerated one"
ok "$(echo $CELLS | wc -w) datasheets equal the regenerated ones, each with its picture"
sed 's/| C only | typ | 2.02 |/| C only | typ | 1.02 |/' "$TOP/docs/cells/ecl_dlatch_lo.md" > "$WORK/changed.md"
! cmp -s "$WORK/changed.md" "$BUILD/docs/cells/ecl_dlatch_lo.md" || die "a datasheet with one figure changed in a copy compares equal"
ok "a changed datasheet is caught"
set +e; python3 "$TOP/flow/datasheet.py" --cells ecl_nosuchcell --out "$WORK/ds" > "$WORK/bad.log" 2>&1; rc=$?; set -e
[ "$rc" -ne 0 ] && [ ! -f "$WORK/ds/ecl_nosuchcell.md" ] || die "a datasheet of a cell with no build was written (exit $rc)"
ok "a cell with no build: $(tail -1 "$WORK/bad.log")"
