#!/usr/bin/env bash
# Every gate of the layout flow fed a missing, empty, cut-short or garbled input (a line or
# record it cannot parse), and where it reads sections one without the section it needs:
# each stops with exit 2 ("cannot run", each tool's docstring) and one line of its own on
# stderr (KLayout's own reader warnings aside), and leaves no verdict: an earlier run's PASS
# planted at the verdict's path is gone. The gates: flow/drc.py, flow/drc_batch.py,
# flow/lvs.py, flow/klayout/kit_xor.py, flow/openroad/lef_check.py, flow/rc_check.py and
# flow/figures.py. The heavy tools are fed inputs the kit's deck fails on at once (an
# unreadable GDS or netlist), a few at a time. LVS is also given a netlist whose .subckt
# is never closed (its .ends lost), which the kit's reader takes as whole: it passed.
source "$(dirname "$0")/../lib.sh"
cell=ecl_dlatch_lo
other=ecl_tap   # a second, small cell: another cell's layout where this one's is wanted
GDS=$BUILD/cells/$cell/$cell.gds
LEF=$BUILD/cells/$cell/$cell.lef
CDL=$BUILD/netlist/$cell.cdl
RC=$BUILD/rc/$cell/$cell.rc.spice
TECH_LEF=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
for f in "$GDS" "$LEF" "$CDL" "$RC" "$TECH_LEF" "$BUILD/rules.json"; do [ -s "$f" ] || die "no $f (make)"; done
I=$WORK/in C=$WORK/c
mkdir -p "$I" "$C"

# --- the damaged inputs --------------------------------------------------------------------
: > "$I/empty.gds"
head -c $(( $(wc -c < "$GDS") / 2 )) "$GDS" > "$I/cut.gds"
# sixteen bytes pushed into the middle of a record: the stream no longer parses
{ head -c 2000 "$GDS"; printf 'garbled garbled\n'; tail -c +2001 "$GDS"; } > "$I/garbled.gds"
echo "this is not a GDS" > "$I/text.gds"
: > "$I/empty.cdl"
grep -v '^\.ends' "$CDL" > "$I/no_ends.cdl"                   # its .subckt never closed
head -n -2 "$CDL" > "$I/cut.cdl"                              # cut short: .ends and .GLOBAL lost
tail -n 2 "$CDL" | grep -q '^\.ends' || die "$CDL does not end with .ends and one more line"
sed '0,/^QQ2 /s/^QQ2 .*/QQ2 Q DN ED sub! npn13G2 le=9@@0e-9 ((/' "$CDL" > "$I/garbled.cdl"
sed '/^\.subckt /a this line is no element' "$CDL" > "$I/garbage_line.cdl"
sed '/^\.subckt /d; /^\.ends/d' "$CDL" > "$I/no_subckt.cdl"
for f in no_ends cut garbled garbage_line no_subckt; do ! cmp -s "$CDL" "$I/$f.cdl" || die "the netlist damage $f did not apply"; done

# --- the cases -----------------------------------------------------------------------------
run_case() {  # run_case TAG CMD...: its exit code, stdout and stderr kept as $C/TAG.*
  local tag=$1; shift
  set +e; "$@" > "$C/$tag.out" 2> "$C/$tag.err"; echo $? > "$C/$tag.rc"; set -e
}
plant() { for f in "$@"; do mkdir -p "$(dirname "$f")"; echo '{"earlier": "PASS"}' > "$f"; done; }
judge() {  # judge TAG WANT PREFIX PATTERN [VERDICT...]: exit WANT, one line of the tool's (PREFIX)
  #         matching PATTERN on stderr, nothing else but KLayout's warnings, no VERDICT left
  local tag=$1 want=$2 prefix=$3 pat=$4 rc own; shift 4
  rc=$(cat "$C/$tag.rc")
  [ "$rc" -eq "$want" ] || die "$tag: exit $rc, not $want: $(tail -2 "$C/$tag.err") $(tail -1 "$C/$tag.out")"
  own=$(grep -v '^Warning: ' "$C/$tag.err" || true)
  [ "$(grep -c . <<< "$own")" -eq 1 ] || die "$tag: not one line: $(head -5 "$C/$tag.err")"
  [[ "$own" == "$prefix: "* ]] && grep -q -- "$pat" <<< "$own" || die "$tag: unexpected message: $own"
  for f in "$@"; do [ ! -e "$f" ] || die "$tag: left $f ($(head -c 80 "$f"))"; done
  ok "$tag: $own"
}
par() {  # par: at most 3 heavy cases at a time
  while [ "$(jobs -rp | wc -l)" -ge 3 ]; do wait -n; done
}

# The kit's DRC and LVS decks, in the background (at most 3 at a time) while the light
# gates run; judged at the end.
# flow/drc.py GDS TOPCELL RUN_DIR OUT.json
drc() { local tag=$1; shift; plant "$C/$tag.json"; par; run_case "$tag" "$PYTHON_EXE" "$TOP/flow/drc.py" "$@" "$C/$tag.run" "$C/$tag.json" & }
# flow/lvs.py GDS NETLIST TOPCELL RUN_DIR OUT.json
lvs() { local tag=$1; shift; plant "$C/$tag.json"; par; run_case "$tag" "$PYTHON_EXE" "$TOP/flow/lvs.py" "$@" $cell "$C/$tag.run" "$C/$tag.json" & }
heavy() {
  drc drc_missing "$I/none.gds" $cell
  drc drc_empty "$I/empty.gds" $cell
  drc drc_cut "$I/cut.gds" $cell
  drc drc_garbled "$I/garbled.gds" $cell
  drc drc_no_cell "$GDS" ecl_no_such_cell
  lvs lvs_missing_gds "$I/none.gds" "$CDL"
  lvs lvs_missing_cdl "$GDS" "$I/none.cdl"
  lvs lvs_empty_gds "$I/empty.gds" "$CDL"
  lvs lvs_garbled_gds "$I/garbled.gds" "$CDL"
  lvs lvs_gds_without_cell "$BUILD/cells/$other/$other.gds" "$CDL"
  lvs lvs_empty_cdl "$GDS" "$I/empty.cdl"
  lvs lvs_garbled_cdl "$GDS" "$I/garbled.cdl"
  lvs lvs_garbage_line_cdl "$GDS" "$I/garbage_line.cdl"
  lvs lvs_cdl_without_subckt "$GDS" "$I/no_subckt.cdl"
  lvs lvs_cut_cdl "$GDS" "$I/cut.cdl"
  lvs lvs_cdl_without_ends "$GDS" "$I/no_ends.cdl"
  wait
}
heavy &
heavy_pid=$!

# flow/drc_batch.py RUN_DIR RULES.json CELL=GDS ...: a clean cell beside the damaged one; no
# cell keeps a drc.json and the batch writes no summary
mkdir -p "$C/batch/$other" "$C/batch/x"
cp "$BUILD/cells/$other/$other.gds" "$C/batch/$other/"
batch() {  # batch TAG GDS-OF-x [RULES]
  local tag=$1 src=$2 rules=${3:-$BUILD/rules.json}
  rm -f "$C/batch/x/x.gds"; [ ! -e "$src" ] || cp "$src" "$C/batch/x/x.gds"
  plant "$C/batch/$other/drc.json" "$C/batch/x/drc.json" "$C/batch/run/drc_batch.json"
  run_case "$tag" "$PYTHON_EXE" "$TOP/flow/drc_batch.py" "$C/batch/run" "$rules" "$other=$C/batch/$other/$other.gds" x="$C/batch/x/x.gds"
  judge "$tag" 2 drc_batch "$4" "$C/batch/$other/drc.json" "$C/batch/x/drc.json" "$C/batch/run/drc_batch.json"
}
batch batch_missing_gds "$I/none.gds" "" "no layout for x"
batch batch_empty_gds "$I/empty.gds" "" "cannot read"
batch batch_cut_gds "$I/cut.gds" "" "cannot read"
batch batch_garbled_gds "$I/garbled.gds" "" "cannot read"
batch batch_gds_without_cell "$GDS" "" "x: no cell of that name"
R=$BUILD/rules.json
: > "$I/empty_rules.json"
head -c $(( $(wc -c < "$R") / 2 )) "$R" > "$I/cut_rules.json"
sed '2a garbled line' "$R" > "$I/garbled_rules.json"
python3 -c "import json,sys; d=json.load(open(sys.argv[1])); d['drc_rules'].pop('LU_a'); json.dump(d, open(sys.argv[2], 'w'))" "$R" "$I/no_lu_rules.json"
python3 -c "import json,sys; d=json.load(open(sys.argv[1])); d.pop('drc_rules'); json.dump(d, open(sys.argv[2], 'w'))" "$R" "$I/no_drc_rules.json"
batch batch_missing_rules "$GDS" "$I/none.json" "cannot read LU.a/LU.b"
for r in empty cut garbled no_lu no_drc; do batch batch_${r}_rules "$BUILD/cells/$other/$other.gds" "$I/${r}_rules.json" "cannot read LU.a/LU.b"; done

# flow/klayout/kit_xor.py OUT.json GDS[:TOPCELL]
"$PYTHON_EXE" - "$I/no_layers.gds" <<'PY' || die "cannot write a GDS without the three layers"
import sys, klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
c = ly.create_cell("ecl_bare"); c.shapes(ly.layer(10, 0)).insert(db.Box(0, 0, 1000, 1000))  # Metal2 only
ly.write(sys.argv[1])
PY
xor() { local tag=$1 pat=$2; shift 2; plant "$C/$tag.json"; run_case "$tag" "$PYTHON_EXE" "$TOP/flow/klayout/kit_xor.py" "$C/$tag.json" "$@"; judge "$tag" 2 kit_xor "$pat" "$C/$tag.json"; }
xor xor_missing "no layout" "$I/none.gds"
xor xor_empty "cannot read" "$I/empty.gds"
xor xor_cut "cannot read" "$I/cut.gds"
xor xor_garbled "cannot read" "$I/garbled.gds"
xor xor_text "cannot read" "$I/text.gds"
xor xor_no_such_cell "no cell ecl_no_such_cell" "$GDS:ecl_no_such_cell"
xor xor_no_layers "nothing on Activ, GatPoly, Metal1" "$I/no_layers.gds"

# flow/openroad/lef_check.py TECH_LEF TEMPLATE.json OUT.json CELL.lef CELL.gds
T=$TOP/tech/template.json
lef() {  # lef TAG PATTERN LEF GDS [TECH_LEF [TEMPLATE]]
  local tag=$1 pat=$2
  plant "$C/$tag.json"
  run_case "$tag" "$PYTHON_EXE" "$TOP/flow/openroad/lef_check.py" "${5:-$TECH_LEF}" "${6:-$T}" "$C/$tag.json" "$3" "$4"
  judge "$tag" 2 lef_check "$pat" "$C/$tag.json"
}
: > "$I/empty.lef"
n=$(grep -n '^  OBS' "$LEF" | cut -d: -f1)
head -n $((n + 3)) "$LEF" > "$I/cut_obs.lef"                  # cut inside the OBS
head -n -3 "$LEF" > "$I/cut_end.lef"                          # every shape, but no END of the macro or library
sed '0,/^        RECT /s/^        RECT \([0-9.]*\) /        RECT \1x /' "$LEF" > "$I/garbled_rect.lef"
sed '0,/^      LAYER /s/^      LAYER .*/&\n@@ no LEF statement/' "$LEF" > "$I/garbage_line.lef"
grep -v '^  SIZE ' "$LEF" > "$I/no_size.lef"
sed '0,/^    USE SIGNAL ;/{/^    USE SIGNAL ;/d}' "$LEF" > "$I/no_use.lef"
for f in cut_obs cut_end garbled_rect garbage_line no_size no_use; do ! cmp -s "$LEF" "$I/$f.lef" || die "the LEF damage $f did not apply"; done
lef lef_missing_lef "no file" "$I/none.lef" "$GDS"
lef lef_empty_lef "is empty" "$I/empty.lef" "$GDS"
lef lef_cut_in_obs "cut short (it ends inside obs" "$I/cut_obs.lef" "$GDS"
lef lef_cut_before_end "cut short (it ends inside macro" "$I/cut_end.lef" "$GDS"
lef lef_garbled_rect "a rectangle that does not read" "$I/garbled_rect.lef" "$GDS"
lef lef_garbage_line "not a statement of a PORT" "$I/garbage_line.lef" "$GDS"
lef lef_no_size "has no SIZE" "$I/no_size.lef" "$GDS"
lef lef_pin_without_use "PIN D has no USE" "$I/no_use.lef" "$GDS"
lef lef_missing_gds "no file" "$LEF" "$I/none.gds"
lef lef_empty_gds "cannot read" "$LEF" "$I/empty.gds"
lef lef_cut_gds "cannot read" "$LEF" "$I/cut.gds"
lef lef_garbled_gds "cannot read" "$LEF" "$I/garbled.gds"
lef lef_gds_without_cell "no cell $cell in" "$LEF" "$BUILD/cells/$other/$other.gds"
: > "$I/empty_tech.lef"
head -c $(( $(wc -c < "$TECH_LEF") / 2 )) "$TECH_LEF" > "$I/cut_tech.lef"
sed '/^LAYER Via2$/,/^END Via2$/d' "$TECH_LEF" > "$I/no_via2_tech.lef"
! cmp -s "$TECH_LEF" "$I/no_via2_tech.lef" || die "the tech LEF damage did not apply"
lef lef_missing_tech "no file" "$LEF" "$GDS" "$I/none.lef"
lef lef_empty_tech "is empty" "$LEF" "$GDS" "$I/empty_tech.lef"
lef lef_cut_tech "cut short (no END LIBRARY)" "$LEF" "$GDS" "$I/cut_tech.lef"
lef lef_tech_without_via2 "no LAYER Via2" "$LEF" "$GDS" "$I/no_via2_tech.lef"
: > "$I/empty_template.json"
head -c $(( $(wc -c < "$T") / 2 )) "$T" > "$I/cut_template.json"
python3 -c "import json,sys; d=json.load(open(sys.argv[1])); d.pop('m3_track_pitch_um'); json.dump(d, open(sys.argv[2], 'w'))" "$T" "$I/no_pitch_template.json"
lef lef_missing_template "no file" "$LEF" "$GDS" "$TECH_LEF" "$I/none.json"
lef lef_empty_template "is empty" "$LEF" "$GDS" "$TECH_LEF" "$I/empty_template.json"
lef lef_cut_template "cannot read the site width" "$LEF" "$GDS" "$TECH_LEF" "$I/cut_template.json"
lef lef_template_without_pitch "cannot read the site width" "$LEF" "$GDS" "$TECH_LEF" "$I/no_pitch_template.json"
# and the undamaged inputs pass (the damage, not the set-up, is what fails above)
"$PYTHON_EXE" "$TOP/flow/openroad/lef_check.py" "$TECH_LEF" "$T" "$C/lef_good.json" "$LEF" "$GDS" > /dev/null \
  || die "the undamaged LEF fails the LEF check"
ok "the undamaged LEF passes"

# flow/rc_check.py --cell CELL NETLIST (a missing netlist: tests/rc/t_rc_every_net.sh)
rcc() { run_case "$1" python3 "$TOP/flow/rc_check.py" --cell $cell "$3"; judge "$1" 2 rc_check "$2"; }
: > "$I/empty.rc.spice"
sed -n '1,/^\.subckt /p' "$RC" > "$I/cut_after_subckt.rc.spice"
head -n -3 "$RC" > "$I/cut_in_caps.rc.spice"
grep -q '^C' <<< "$(tail -n 1 "$I/cut_in_caps.rc.spice")" || die "the RC netlist's last lines are not its capacitors"
awk '!d && /^Rw/ {$4 = $4 "x"; d = 1} 1' "$RC" > "$I/garbled_value.rc.spice"
awk '!d && /^Rw/ {print "@@ garbled"; d = 1} 1' "$RC" > "$I/garbage_line.rc.spice"
sed '/^\.subckt /d' "$RC" > "$I/no_subckt.rc.spice"
rcc rc_empty "has no .subckt $cell" "$I/empty.rc.spice"
rcc rc_cut_after_subckt "not closed by .ends" "$I/cut_after_subckt.rc.spice"
rcc rc_cut_in_caps "not closed by .ends" "$I/cut_in_caps.rc.spice"
rcc rc_garbled_value "bad resistor line" "$I/garbled_value.rc.spice"
rcc rc_garbage_line "a line it cannot read in .subckt $cell" "$I/garbage_line.rc.spice"
rcc rc_without_subckt "a line it cannot read" "$I/no_subckt.rc.spice"
python3 "$TOP/flow/rc_check.py" --cell $cell "$RC" > /dev/null || die "the undamaged RC netlist fails the check"
ok "the undamaged RC netlist passes"

# flow/figures.py: its targets, its checks without a damaged case, its listed misses, the
# specification and the committed table
F=(python3 "$TOP/flow/figures.py")
TG=$TOP/tech/targets.json U=$TOP/tests/undamaged.json
: > "$I/empty.json"
head -c $(( $(wc -c < "$TG") / 2 )) "$TG" > "$I/cut_targets.json"
sed '2a garbled line' "$TG" > "$I/garbled_targets.json"
python3 -c "import json,sys; d=json.load(open(sys.argv[1])); d['targets'][0].pop('measure'); json.dump(d, open(sys.argv[2], 'w'))" "$TG" "$I/row_without_measure.json"
python3 -c "import json,sys; d=json.load(open(sys.argv[1])); d.pop('targets'); json.dump(d, open(sys.argv[2], 'w'))" "$TG" "$I/no_targets.json"
head -c $(( $(wc -c < "$U") / 2 )) "$U" > "$I/cut_undamaged.json"
python3 -c "import json,sys; d=json.load(open(sys.argv[1])); d['checks'][0].pop('missing'); json.dump(d, open(sys.argv[2], 'w'))" "$U" "$I/check_without_missing.json"
python3 -c "import json,sys; d=json.load(open(sys.argv[1])); d.pop('checks'); json.dump(d, open(sys.argv[2], 'w'))" "$U" "$I/no_checks.json"
grep -v '^## Cells' "$TOP/docs/specification.md" > "$I/spec_without_cells.md"
fig() {  # fig TAG PATTERN ARGS...: `table` into $C (written only when it can run)
  local tag=$1 pat=$2; shift 2
  run_case "$tag" "${F[@]}" table --md "$C/$tag.md" --json "$C/$tag.fig.json" "$@"
  judge "$tag" 2 figures "$pat" "$C/$tag.md" "$C/$tag.fig.json"
}
fig fig_missing_targets "cannot read the targets" --targets "$I/none.json"
fig fig_empty_targets "cannot read the targets" --targets "$I/empty.json"
fig fig_cut_targets "cannot read the targets" --targets "$I/cut_targets.json"
fig fig_garbled_targets "cannot read the targets" --targets "$I/garbled_targets.json"
fig fig_no_targets_section "cannot read the targets" --targets "$I/no_targets.json"
fig fig_row_without_measure "row 1 .* has no measure kind" --targets "$I/row_without_measure.json"
fig fig_missing_undamaged "cannot read" --undamaged "$I/none.json"
fig fig_empty_undamaged "cannot read" --undamaged "$I/empty.json"
fig fig_cut_undamaged "cannot read" --undamaged "$I/cut_undamaged.json"
fig fig_undamaged_without_checks "cannot read .*checks" --undamaged "$I/no_checks.json"
fig fig_check_without_missing "cannot read .*KeyError 'missing'" --undamaged "$I/check_without_missing.json"
fig fig_missing_misses "cannot read" --misses "$I/none.json"
fig fig_empty_misses "cannot read" --misses "$I/empty.json"
fig fig_missing_spec "cannot read the specification" --spec "$I/none.md"
fig fig_empty_spec "no section 'Cells'" --spec "$I/empty.json"
fig fig_spec_without_cells "no section 'Cells'" --spec "$I/spec_without_cells.md"
# compare: a committed table missing cannot be compared (2); one empty, cut short or with a
# row garbled differs from the regenerated one (1)
M=$TOP/reports/figures.md
: > "$I/empty.md"
head -n $(( $(wc -l < "$M") / 2 )) "$M" > "$I/cut.md"
awk '!d && /^\| [a-z]/ && !/^\| id /{sub(/ \| /, " # "); d = 1} 1' "$M" > "$I/garbled.md"
! cmp -s "$M" "$I/garbled.md" || die "the table damage did not apply"
pids=()
for t in empty cut garbled; do run_case "fig_compare_$t" "${F[@]}" compare --committed "$I/$t.md" & pids+=($!); done
run_case fig_compare_missing "${F[@]}" compare --committed "$I/none.md"
wait "${pids[@]}"
judge fig_compare_missing 2 figures "no committed table"
for t in empty cut garbled; do judge "fig_compare_$t" 1 figures "differs from the regenerated one"; done

# the decks' cases
wait "$heavy_pid" || die "the DRC and LVS cases did not all run"
for t in missing empty cut garbled; do judge drc_$t 2 drc "no layout\|left no report" "$C/drc_$t.json"; done
judge drc_no_cell 2 drc "left no report" "$C/drc_no_cell.json"
judge lvs_missing_gds 2 lvs "no file" "$C/lvs_missing_gds.json"
judge lvs_missing_cdl 2 lvs "no file" "$C/lvs_missing_cdl.json"
for t in empty_gds garbled_gds gds_without_cell garbled_cdl garbage_line_cdl; do
  judge lvs_$t 2 lvs "left no database" "$C/lvs_$t.json"
done
judge lvs_empty_cdl 2 lvs "no .subckt $cell" "$C/lvs_empty_cdl.json"
judge lvs_cdl_without_subckt 2 lvs "no .subckt $cell" "$C/lvs_cdl_without_subckt.json"
judge lvs_cut_cdl 2 lvs ".subckt $cell is not closed by .ends (cut short)" "$C/lvs_cut_cdl.json"
judge lvs_cdl_without_ends 2 lvs ".subckt $cell is not closed by .ends (cut short)" "$C/lvs_cdl_without_ends.json"
