#!/usr/bin/env bash
# Both latches: zero errors in the kit's full DRC deck and LVS PASS against their schematics.
source "$(dirname "$0")/../lib.sh"
python3 "$TOP/flow/status.py" "$BUILD" $LATCHES || die "a latch is not DRC and LVS clean"
for cell in $LATCHES; do
  python3 - "$BUILD/cells/$cell" <<'PY' || die "$cell: results unreadable"
import json, sys
d = sys.argv[1]
drc, lvs = json.load(open(d + "/drc.json")), json.load(open(d + "/lvs.json"))
assert drc["errors"] == 0 and lvs["result"] == "PASS", (drc, lvs)
PY
  ok "$cell clean"
done
