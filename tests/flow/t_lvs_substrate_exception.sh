#!/usr/bin/env bash
# The one LVS pin exception (the global substrate sub!) holds only when the schematic
# declares it .GLOBAL: the same netlist without that line fails.
source "$(dirname "$0")/../lib.sh"
cell=ecl_msdff
grep -q '^\.GLOBAL sub!' "$BUILD/netlist/$cell.cdl" || die "$cell.cdl does not declare .GLOBAL sub!"
grep -v '^\.GLOBAL' "$BUILD/netlist/$cell.cdl" > "$WORK/$cell.cdl"
set +e; "$PYTHON_EXE" "$TOP/flow/lvs.py" "$BUILD/cells/$cell/$cell.gds" "$WORK/$cell.cdl" $cell "$WORK/lvs" "$WORK/lvs.json"; rc=$?; set -e
[ "$rc" -eq 1 ] && grep -qi 'sub!' "$WORK/lvs.json" \
  || die "LVS without the .GLOBAL declaration: exit $rc, $(cat "$WORK/lvs.json" 2>&1 | head -5)"
ok "without .GLOBAL sub! the substrate pin is not excused"
