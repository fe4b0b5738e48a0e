#!/usr/bin/env bash
# tests/lib.sh stops a test at its first failed step: a set-up command that fails, a
# pipeline whose first command fails, a per-item list that came out empty, and a cell list
# that make could not give each end the test with a non-zero exit, never with its "ok".
# Fixtures: tests/cases/harness/lib/*.sh.
source "$(dirname "$0")/../lib.sh"
for f in setup_fails pipe_fails empty_list; do
  set +e; TEST_WORK=$WORK/$f bash "$TOP/tests/cases/harness/lib/$f.sh" > "$WORK/$f.txt" 2>&1; rc=$?; set -e
  [ "$rc" -ne 0 ] || die "$f: the test passed ($(tail -1 "$WORK/$f.txt"))"
  ! grep -q "^ok: checked nothing" "$WORK/$f.txt" || die "$f: the test went on past the failed step"
  ok "$f: stopped with exit $rc"
done
set +e; TEST_WORK=$WORK/no_cells MAKEFLAGS="-f $WORK/no-such.mk" bash "$TOP/tests/cases/harness/lib/no_cells.sh" \
  > "$WORK/no_cells.txt" 2>&1; rc=$?; set -e
[ "$rc" -ne 0 ] && grep -q "FAIL: make list-cells" "$WORK/no_cells.txt" \
  || die "no cell list: exit $rc, $(tail -1 "$WORK/no_cells.txt")"
ok "no cell list: stopped in tests/lib.sh ($(grep FAIL "$WORK/no_cells.txt"))"
