#!/usr/bin/env bash
# Every laid-out cell and the abutment array: zero errors in the kit's full DRC deck and
# LVS PASS against their schematics (status.py exits non-zero on any miss).
source "$(dirname "$0")/../lib.sh"
[ -n "$CELLS" ] || die "no LAYOUT_CELLS found in the Makefile"
python3 "$TOP/flow/status.py" "$BUILD" $CELLS ecl_array || die "a cell or the array is not DRC and LVS clean"
# The status check itself fails on a cell with one DRC error (a copy of the results with one,
# its rule counted) and on one whose LVS failed, each shown in its own column.
c=ecl_dlatch_lo
status_of() {  # status_of NAME: status.py over a copy of the cell's results damaged by stdin's Python
  mkdir -p "$WORK/$1/cells/$c"
  cp "$BUILD/cells/$c/"{gen.txt,drc.json,lvs.json} "$WORK/$1/cells/$c/"
  (cd "$WORK/$1/cells/$c" && python3 -)
  set +e; python3 "$TOP/flow/status.py" --md "$WORK/$1.md" "$WORK/$1" $c > /dev/null 2>&1; rc=$?; set -e
}
status_of drc <<'PY'
import json; d = json.load(open("drc.json")); d["errors"], d["by_rule"] = 1, {"M1.b": 1}; json.dump(d, open("drc.json", "w"))
PY
[ "$rc" -eq 1 ] && grep -q "^| $c | .* | 1 | PASS |" "$WORK/drc.md" || die "status with one DRC error: exit $rc, $(grep "^| $c" "$WORK/drc.md")"
status_of lvs <<'PY'
import json; d = json.load(open("lvs.json")); d["result"], d["problems"] = "FAIL", ["net D mismatch"]; json.dump(d, open("lvs.json", "w"))
PY
[ "$rc" -eq 1 ] && grep -q "^| $c | .* | 0 | FAIL |" "$WORK/lvs.md" || die "status with LVS failed: exit $rc, $(grep "^| $c" "$WORK/lvs.md")"
ok "all clean; one DRC error and a failed LVS in copies are caught, each in its column"
