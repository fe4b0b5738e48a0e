#!/usr/bin/env bash
# Datasheets (flow/datasheet.py): docs/cells/<cell>.md for every laid-out cell, equal to the
# regenerated ones, each with its picture committed; a datasheet whose figure was changed by
# hand no longer compares equal, and one for a cell with no build stops with an error. Every
# picture a datasheet shows (the layout and the benches' plots, flow/plots.py) is there, in
# docs/cells/img/ and in the build; a copy with one plot removed is caught. (The plots' axes,
# text and bytes: tests/views/t_plots.py.)
source "$(dirname "$0")/../lib.sh"
VPY=$TOP/.venv/bin/python   # make runs flow/datasheet.py there (matplotlib, requirements-plot.txt)
[ -x "$VPY" ] || die "no $VPY (make datasheets makes it)"
missing_pictures() {  # DIR: each picture that DIR/<cell>.md shows and DIR/img/ lacks
  local dir=$1 c f
  for c in $CELLS; do
    for f in $(grep -o '](img/[^)]*)' "$dir/$c.md" | sed 's/^](img\///; s/)$//'); do
      [ -s "$dir/img/$f" ] || echo "$c: img/$f"
    done
  done
}
for c in $CELLS; do
  [ -f "$BUILD/docs/cells/$c.md" ] || die "no regenerated datasheet for $c (make datasheets)"
  cmp -s "$TOP/docs/cells/$c.md" "$BUILD/docs/cells/$c.md" || die "docs/cells/$c.md differs from the regenerated one (make views)"
  [ -s "$TOP/docs/cells/img/$c.png" ] || die "docs/cells/img/$c.png is missing"
  grep -q "](img/$c.png)" "$TOP/docs/cells/$c.md" || die "the datasheet of $c shows no picture"
  grep -q "^| \[$c\]($c.md)" "$TOP/docs/cells/README.md" || die "docs/cells/README.md does not index $c"
done
cmp -s "$TOP/docs/cells/README.md" "$BUILD/docs/cells/README.md" || die "docs/cells/README.md differs from the regenerated one"
ok "$(echo $CELLS | wc -w) datasheets equal the regenerated ones, each with its picture"
plots=$(cat "$TOP"/docs/cells/*.md | grep -oc '](img/[a-z0-9_]*_\(eye\|sweep\|wave\)\.png)' || true)
[ "$plots" -gt 0 ] || die "no datasheet shows a plot"
for c in $CELLS; do   # a DEMUX's bench sweeps the rate: its datasheet shows its eye and the sweep
  if grep -q '"eye_sweep"' "$BUILD/sim-pex/${c}_typ/result.json" 2>/dev/null; then
    grep -q "](img/${c}_eye.png)" "$TOP/docs/cells/$c.md" && grep -q "](img/${c}_sweep.png)" "$TOP/docs/cells/$c.md" \
      || die "the datasheet of $c shows no eye or no rate sweep"
  fi
done
for d in "$TOP/docs/cells" "$BUILD/docs/cells"; do
  miss=$(missing_pictures "$d")
  [ -z "$miss" ] || die "pictures the datasheets in $d show are missing: $(echo $miss)"
done
ok "$plots plots shown, each in docs/cells/img/ and in the build"
mkdir -p "$WORK/pictures"; cp -r "$TOP/docs/cells/." "$WORK/pictures/"
gone=$(cd "$WORK/pictures/img" && ls *_eye.png *_sweep.png *_wave.png 2>/dev/null | head -1)
[ -n "$gone" ] || die "no plot in docs/cells/img/ to remove"
rm "$WORK/pictures/img/$gone"
missing_pictures "$WORK/pictures" | grep -q "img/$gone" || die "a copy of the datasheets with img/$gone removed is not caught"
ok "a datasheet whose plot is missing is caught (img/$gone)"
sed 's/| C only | typ | 2.02 |/| C only | typ | 1.02 |/' "$TOP/docs/cells/ecl_dlatch_lo.md" > "$WORK/changed.md"
! cmp -s "$WORK/changed.md" "$BUILD/docs/cells/ecl_dlatch_lo.md" || die "a datasheet with one figure changed in a copy compares equal"
ok "a changed datasheet is caught"
set +e; "$VPY" "$TOP/flow/datasheet.py" --cells ecl_nosuchcell --out "$WORK/ds" > "$WORK/bad.log" 2>&1; rc=$?; set -e
[ "$rc" -ne 0 ] && [ ! -f "$WORK/ds/ecl_nosuchcell.md" ] || die "a datasheet of a cell with no build was written (exit $rc)"
ok "a cell with no build: $(tail -1 "$WORK/bad.log")"
