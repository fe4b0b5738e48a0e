#!/usr/bin/env bash
# Run every test script (tests/*/t_*.sh and tests/*/t_*.py): each exits non-zero on failure.
# Needs `make` to have built the library (the README's test command, `make test`, does).
# A test that cannot run fails like one that finds a fault: nothing is skipped.
cd "$(dirname "$0")/.." || exit 2
pass=0; fail=0; failed=()
for t in tests/*/t_*.sh tests/*/t_*.py; do
  [ -e "$t" ] || continue
  log=build/tests/$(basename "$t").log
  mkdir -p build/tests
  case "$t" in *.py) cmd=(python3 "$t") ;; *) cmd=(bash "$t") ;; esac
  start=$SECONDS
  if "${cmd[@]}" > "$log" 2>&1; then
    pass=$((pass + 1)); echo "PASS $t ($((SECONDS - start)) s)"
  else
    fail=$((fail + 1)); failed+=("$t"); echo "FAIL $t ($((SECONDS - start)) s, log: $log)"; tail -5 "$log" | sed 's/^/    /'
  fi
done
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
