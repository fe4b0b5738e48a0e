#!/usr/bin/env bash
# One site below the optimum width is UNSAT: one line naming the core, non-zero exit, no files.
source "$(dirname "$0")/../lib.sh"
for cell in $LATCHES; do
  n=$(sed -n 's/.*: \([0-9]*\) sites x.*/\1/p' "$BUILD/cells/$cell/gen.txt")
  [ -n "$n" ] || die "$cell: no optimum width in gen.txt"
  gen_build "$cell" "$WORK/$cell.at" --sites "$n" > /dev/null || die "$cell: the optimum $n sites is not SAT"
  set +e; gen_build "$cell" "$WORK/$cell.below" --sites $((n - 1)) > "$WORK/out" 2> "$WORK/err"; rc=$?; set -e
  [ "$rc" -ne 0 ] || die "$cell: $((n - 1)) sites accepted"
  [ "$(wc -l < "$WORK/err")" -eq 1 ] || die "$cell: UNSAT message is not one line"
  grep -q "UNSAT at $((n - 1)) sites; unsat core" "$WORK/err" || die "$cell: no UNSAT line"
  grep -q "npn.pitch(Act.b)" "$WORK/err" || die "$cell: the core does not name the npn pitch rule"
  [ ! -e "$WORK/$cell.below" ] || die "$cell: files written for an UNSAT width"
  ok "$cell: $n sites SAT, $((n - 1)) UNSAT: $(cut -c1-120 "$WORK/err")"
done
