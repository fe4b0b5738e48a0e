#!/usr/bin/env bash
# The netlist views lib/urchin_slices.{v,cdl,spice}: equal to the regenerated ones; the Verilog
# compiles with and without USE_POWER_PINS and has the power pins only with it; the CDL
# holds every laid-out cell's LVS netlist, and LVS of a cell against it passes (against a
# copy with one device changed it fails).
source "$(dirname "$0")/../lib.sh"
for v in urchin_slices.v urchin_slices.cdl urchin_slices.spice; do
  [ -f "$BUILD/lib/$v" ] || die "no regenerated $v (make liberty)"
  cmp -s "$TOP/lib/$v" "$BUILD/lib/$v" || die "lib/$v differs from the regenerated one (make views, then commit)"
done
ok "committed netlist views equal the regenerated ones"
cd "$WORK"
iverilog -g2012 -o plain.vvp "$TOP/lib/urchin_slices.v" || die "the Verilog view does not compile"
iverilog -g2012 -DUSE_POWER_PINS -o power.vvp "$TOP/lib/urchin_slices.v" || die "the Verilog view does not compile with USE_POWER_PINS"
# the power pins appear only with USE_POWER_PINS: a tiny top connects them
cat > top.v <<'V'
module top; wire GND, VEE, VBIAS, D, DN, CK, CKN, Q, QN;
  ecl_dlatch_lo u (.GND(GND), .VEE(VEE), .VBIAS(VBIAS), .D(D), .DN(DN), .CK(CK), .CKN(CKN), .Q(Q), .QN(QN));
endmodule
V
iverilog -g2012 -DUSE_POWER_PINS -o top.vvp "$TOP/lib/urchin_slices.v" top.v || die "power pins not declared with USE_POWER_PINS"
! iverilog -g2012 -o top0.vvp "$TOP/lib/urchin_slices.v" top.v 2> nopower.log || die "power pins declared without USE_POWER_PINS"
ok "Verilog view compiles both ways; power pins only with USE_POWER_PINS"
for c in $CELLS; do
  grep -q "^\.subckt $c " "$TOP/lib/urchin_slices.cdl" || die "lib/urchin_slices.cdl has no $c"
  grep -q "^\.subckt $c " "$TOP/lib/urchin_slices.spice" || die "lib/urchin_slices.spice has no $c"
done
ok "every laid-out cell is in the CDL and SPICE views"
c=ecl_dlatch_lo
cp "$BUILD/cells/$c/$c.gds" "$WORK/$c.gds"
"$PYTHON_EXE" "$TOP/flow/lvs.py" "$WORK/$c.gds" "$TOP/lib/urchin_slices.cdl" $c "$WORK/lvs" "$WORK/lvs.json" \
  || die "LVS of $c against lib/urchin_slices.cdl fails"
sed '/^\.subckt ecl_dlatch_lo /,/^\.ends/s/w=2e-06 l=1.27e-06/w=2e-06 l=2.54e-06/' "$TOP/lib/urchin_slices.cdl" > "$WORK/changed.cdl"
! cmp -s "$WORK/changed.cdl" "$TOP/lib/urchin_slices.cdl" || die "the damaged copy is not changed"
set +e; "$PYTHON_EXE" "$TOP/flow/lvs.py" "$WORK/$c.gds" "$WORK/changed.cdl" $c "$WORK/lvs2" "$WORK/lvs2.json"; rc=$?; set -e
[ "$rc" -eq 1 ] || die "LVS against a CDL with a load resistor changed passed (exit $rc)"
ok "LVS of $c against the CDL view passes; against a changed copy it fails"
