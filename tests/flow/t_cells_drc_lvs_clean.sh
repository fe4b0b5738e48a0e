#!/usr/bin/env bash
# Every laid-out cell and the abutment array: zero errors in the kit's full DRC deck and
# LVS PASS against their schematics (status.py exits non-zero on any miss).
source "$(dirname "$0")/../lib.sh"
[ -n "$CELLS" ] || die "no LAYOUT_CELLS found in the Makefile"
python3 "$TOP/flow/status.py" "$BUILD" $CELLS ecl_array || die "a cell or the array is not DRC and LVS clean"
# The status check itself fails on a cell with a DRC error: a copy of the results with one.
c=ecl_dlatch_lo
mkdir -p "$WORK/cells/$c"
cp "$BUILD/cells/$c/"{gen.txt,lvs.json} "$WORK/cells/$c/"
python3 -c "import json; d=json.load(open('$BUILD/cells/$c/drc.json')); d['errors']=1; json.dump(d, open('$WORK/cells/$c/drc.json','w'))"
set +e; python3 "$TOP/flow/status.py" "$WORK" $c > /dev/null; rc=$?; set -e
[ "$rc" -ne 0 ] || die "status passed a cell with a DRC error"
ok "all clean; a DRC error in a copy is caught"
