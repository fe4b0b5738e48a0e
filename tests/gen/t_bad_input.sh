#!/usr/bin/env bash
# Bad input: one clear line, non-zero exit, nothing written.
source "$(dirname "$0")/../lib.sh"
expect_error() {  # expect_error WHAT PATTERN CMD...
  local what=$1 pat=$2; shift 2
  set +e; "$@" > "$WORK/out" 2> "$WORK/err"; local rc=$?; set -e
  [ "$rc" -ne 0 ] || die "$what: accepted"
  [ "$(wc -l < "$WORK/err")" -eq 1 ] || die "$what: error is not one line: $(cat "$WORK/err")"
  grep -q "$pat" "$WORK/err" || die "$what: unexpected message: $(cat "$WORK/err")"
  ok "$what: $(cat "$WORK/err")"
}
C=$TOP/tests/cases/netlist
common=(--rules "$BUILD/rules.json" --footprints "$BUILD/footprints.json" --template "$TOP/tech/template.json")
expect_error "malformed netlist" "malformed.cdl:3" "$GEN" build --cell bad --netlist "$C/malformed.cdl" "${common[@]}" --out "$WORK/o1"
latch=ecl_dlatch_lo
dmx=ecl_demux12  # a composed cell
expect_error "missing cell" "no .subckt nosuch" "$GEN" build --cell nosuch --netlist "$BUILD/netlist/$latch.cdl" "${common[@]}" --out "$WORK/o2"
expect_error "missing netlist" "cannot read netlist" "$GEN" build --cell x --netlist "$WORK/none.cdl" "${common[@]}" --out "$WORK/o3"
expect_error "bad width" "whole number" "$GEN" build --cell $latch --netlist "$BUILD/netlist/$latch.cdl" "${common[@]}" --out "$WORK/o4" --sites ten
expect_error "collector on VEE" "Q1.C on VEE is not supported" "$GEN" build --cell vee_collector --netlist "$TOP/tests/cases/netlist/vee_collector.cdl" "${common[@]}" --out "$WORK/o5"
expect_error "composition without its slices" "cannot read LEF" "$GEN" build --cell $dmx --netlist "$BUILD/netlist/$dmx.cdl" "${common[@]}" --out "$WORK/o6" --cells "$WORK/nocells"
expect_error "composition of a flat cell" "instantiates no subcircuit" "$GEN" build --cell $latch --netlist "$BUILD/netlist/$latch.cdl" "${common[@]}" --out "$WORK/o7" --cells "$BUILD/cells"
# A template asking a resistor's connection for more Via1 cuts than its head holds (one cut
# per 0.1 um of width: ten per um of the driver's RT, read from its netlist), and rules without
# the kit's resistances.
drv=ecl_outbuf
sed 's/"resistor_width_per_column_um": [0-9.]*/"resistor_width_per_column_um": 0.1/' "$TOP/tech/template.json" > "$WORK/tight.json"
rt_w=$(python3 -c "
import re, sys
m = re.search(r'^RRT .* w=([0-9.e+-]+)', open(sys.argv[1]).read(), re.M)
w = float(m.group(1)) * 1e6
print('%g %d' % (w, round(w / 0.1)))" "$BUILD/netlist/$drv.cdl") || die "no RT width in $drv.cdl"
expect_error "connection beyond its head" "RT (rppd, w ${rt_w% *} um) needs ${rt_w#* } Via1 cuts" "$GEN" build --cell $drv --netlist "$BUILD/netlist/$drv.cdl" \
  --rules "$BUILD/rules.json" --footprints "$BUILD/footprints.json" --template "$WORK/tight.json" --out "$WORK/o8"
python3 -c "import json,sys; d=json.load(open(sys.argv[1])); d.pop('cut_ohm'); json.dump(d, open(sys.argv[2], 'w'))" "$BUILD/rules.json" "$WORK/nocut.json"
expect_error "rules without resistances" "has no cut_ohm" "$GEN" build --cell $drv --netlist "$BUILD/netlist/$drv.cdl" \
  --rules "$WORK/nocut.json" --footprints "$BUILD/footprints.json" --template "$TOP/tech/template.json" --out "$WORK/o9"
# rules without the router's single-cut width (flow/rules.py reads it from the tech LEF), a
# template whose power stacks leave no shared Metal4 track, and a single-cut width below every
# pin of a composed cell (its abstract LEF refuses a pin it is wider than)
python3 -c "import json,sys; d=json.load(open(sys.argv[1])); d.pop('single_cut_width'); json.dump(d, open(sys.argv[2], 'w'))" "$BUILD/rules.json" "$WORK/nocutw.json"
expect_error "rules without the single-cut width" "has no single_cut_width" "$GEN" build --cell $drv --netlist "$BUILD/netlist/$drv.cdl" \
  --rules "$WORK/nocutw.json" --footprints "$BUILD/footprints.json" --template "$TOP/tech/template.json" --out "$WORK/o10"
sed 's/"power_stack_shared_tracks": [0-9]*/"power_stack_shared_tracks": 0/' "$TOP/tech/template.json" > "$WORK/noshare.json"
grep -q '"power_stack_shared_tracks": 0' "$WORK/noshare.json" || die "the template damage did not apply"
expect_error "stacks sharing no track" "power_stack_shared_tracks must be at least 1" "$GEN" build --cell $drv --netlist "$BUILD/netlist/$drv.cdl" \
  --rules "$BUILD/rules.json" --footprints "$BUILD/footprints.json" --template "$WORK/noshare.json" --out "$WORK/o11"
python3 -c "import json,sys; d=json.load(open(sys.argv[1])); d['single_cut_width']['Metal2']=0.1; json.dump(d, open(sys.argv[2], 'w'))" "$BUILD/rules.json" "$WORK/thincut.json"
expect_error "composed pin wider than one cut" "narrower than 0.1 um" "$GEN" build --cell $dmx --netlist "$BUILD/netlist/$dmx.cdl" \
  --rules "$WORK/thincut.json" --footprints "$BUILD/footprints.json" --template "$TOP/tech/template.json" --out "$WORK/o12" --cells "$BUILD/cells"
# A template whose bias line runs through the VEE band's unit resistor and tap (no standing
# or raised place keeps its heads clear), and one asking a tail for no connection at all.
sed 's/"bias_track": [0-9]*/"bias_track": 1/' "$TOP/tech/template.json" > "$WORK/lowbias.json"
expect_error "bias line through the VEE band" "meets the bias line wherever it stands" "$GEN" build --cell $latch --netlist "$BUILD/netlist/$latch.cdl" \
  --rules "$BUILD/rules.json" --footprints "$BUILD/footprints.json" --template "$WORK/lowbias.json" --out "$WORK/o13"
sed 's/"degeneration_columns": [0-9]*/"degeneration_columns": 0/' "$TOP/tech/template.json" > "$WORK/nodegen.json"
grep -q '"degeneration_columns": 0' "$WORK/nodegen.json" || die "the template damage did not apply"
expect_error "tail connection of no column" "degeneration_columns must be at least 1" "$GEN" build --cell $latch --netlist "$BUILD/netlist/$latch.cdl" \
  --rules "$BUILD/rules.json" --footprints "$BUILD/footprints.json" --template "$WORK/nodegen.json" --out "$WORK/o14"
# a kit root that holds a kit, the made-up nokit, but not IHP SG13G2
mkdir -p "$WORK/pdk/nokit"
expect_error "missing kit (rules)" "no IHP SG13G2 kit" env PDK_ROOT="$WORK/pdk" python3 "$TOP/flow/rules.py" "$WORK/rules.json"
# make adds its own "*** Error" line after ours: the first line must be the reason.
set +e; env PDK_ROOT="$WORK/pdk" make -s -C "$TOP" check-kit > /dev/null 2> "$WORK/err"; rc=$?; set -e
[ "$rc" -ne 0 ] && head -1 "$WORK/err" | grep -q "no IHP SG13G2 kit at PDK_ROOT=$WORK/pdk" || die "make without a kit: $(cat "$WORK/err")"
ok "missing kit (make): $(head -1 "$WORK/err")"
for o in o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 rules.json; do [ ! -e "$WORK/$o" ] || die "$o was written"; done
