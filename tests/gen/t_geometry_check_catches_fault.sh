#!/usr/bin/env bash
# The Boost.Polygon check stops a damaged copy of a drawing before anything is written: a
# Metal2 wire one grid step inside Mn.b beside a solved slice's, a Metal3 wire inside M3.b
# in a composed cell (gen/tests/test_geometry_fault.cpp applies the damage, a deliberate test
# bug, to copies, through the library call urchin-gen makes); the clean drawings pass and
# are written. A composed cell's row solve, and the latch's solve at its own width, given a
# few z3 units fail with their limits; at its stated budget the latch's width solves.
source "$(dirname "$0")/../lib.sh"
slice=ecl_dlatch_lo composed=ecl_demux12   # the cells gen/tests/test_geometry_fault.cpp builds
set +e
"$BUILD/gen/test_geometry_fault" "$BUILD/netlist" "$BUILD/rules.json" "$BUILD/footprints.json" \
  "$TOP/tech/template.json" "$BUILD/cells" "$WORK" > "$WORK/log" 2>&1; rc=$?
set -e
[ "$rc" -eq 0 ] || die "test_geometry_fault (exit $rc): $(grep -E '^(FAIL|refused|limit)' "$WORK/log" | head -5)"
grep -q "^refused: $slice: geometry check failed, .*Mn.b space" "$WORK/log" || die "the slice's refusal does not name Mn.b: $(cat "$WORK/log")"
grep -q "^refused: $composed: geometry check failed, .*M3.b space" "$WORK/log" || die "the composed cell's refusal does not name M3.b: $(cat "$WORK/log")"
for d in slice_fault composed_fault composed_limit; do [ ! -e "$WORK/$d" ] || die "files were written into $d"; done
[ -s "$WORK/slice_clean/$slice.lef" ] && [ -s "$WORK/composed_clean/$composed.lef" ] || die "the clean cells were not written"
grep -q "^limit: $composed: the row's solve reached its resource limit of 1000 z3 units" "$WORK/log" || die "no limit reached: $(grep '^limit' "$WORK/log")"
ok "$(grep "^refused: $slice" "$WORK/log" | cut -c10-150)"
ok "$(grep "^refused: $composed" "$WORK/log" | cut -c10-150)"
grep -q "^fixed: $slice: z3 gave no answer at [0-9]* sites within its resource limit of 1000 z3 units" "$WORK/log" \
  || die "no fixed-width limit reached: $(grep '^fixed' "$WORK/log")"
ok "$(grep '^limit' "$WORK/log" | cut -c8-150)"
ok "$(grep '^fixed' "$WORK/log" | cut -c8-150)"
