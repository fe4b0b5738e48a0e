#!/usr/bin/env bash
# The README's corner table (tail current, swing, delay per corner) is the one the RC benches
# of this build give (flow/corners_doc.py); a copy with one figure changed is caught.
source "$(dirname "$0")/../lib.sh"
python3 "$TOP/flow/corners_doc.py" --check "$TOP/README.md" --rcsim "$BUILD/sim-rc" \
  || die "the README's corner table is stale (make readme)"
python3 - "$TOP/README.md" "$WORK/README.md" <<'PY'
import sys
t = open(sys.argv[1]).read()
a = t.index("<!-- corners:begin")
i = t.index("| typ |", a)
j = t.index(" | ", t.index(" | ", i + 2) + 3) + 3   # the first figure of the typ row
open(sys.argv[2], "w").write(t[:j] + "9" + t[j:])
PY
cmp -s "$TOP/README.md" "$WORK/README.md" && die "the damaged copy is not damaged"
set +e; python3 "$TOP/flow/corners_doc.py" --check "$WORK/README.md" --rcsim "$BUILD/sim-rc"; rc=$?; set -e
[ "$rc" -eq 1 ] || die "a README with a changed corner figure passed the check (exit $rc)"
ok "corner table matches the RC benches; a changed figure is caught"
