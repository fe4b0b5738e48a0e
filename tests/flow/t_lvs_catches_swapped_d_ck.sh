#!/usr/bin/env bash
# LVS fails on a copy of a latch whose D and CK pins are swapped (and passes on the original).
source "$(dirname "$0")/../lib.sh"
for cell in $LATCHES; do
  gds=$BUILD/cells/$cell/$cell.gds
  klayout -zz -rd gds="$gds" -rd out="$WORK/$cell.swapped.gds" -rd cell=$cell -rd op=swap-labels:D,CK \
    -r "$TOP/flow/klayout/damage.py" || die "$cell: could not make the damaged copy"
  set +e
  "$PYTHON_EXE" "$TOP/flow/lvs.py" "$WORK/$cell.swapped.gds" "$BUILD/netlist/$cell.cdl" $cell "$WORK/$cell.lvs" "$WORK/$cell.json"
  rc=$?
  set -e
  [ "$rc" -eq 1 ] || die "$cell: LVS did not fail on swapped D/CK (exit $rc)"
  "$PYTHON_EXE" "$TOP/flow/lvs.py" "$gds" "$BUILD/netlist/$cell.cdl" $cell "$WORK/$cell.ok.lvs" "$WORK/$cell.ok.json" \
    || die "$cell: LVS of the original fails"
  ok "$cell: swapped D/CK fails LVS, original passes"
done
