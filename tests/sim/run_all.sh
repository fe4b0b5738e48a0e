#!/bin/sh
# Run every test in tests/sim/ (each exits non-zero on failure); final line "N passed, M failed".
here=$(cd "$(dirname "$0")" && pwd)
top=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
mkdir -p "$top/build/tests"
# the tests read the schematic netlists
for c in $(ls "$top/cells" | grep '^ecl_'); do "$top/sim/netlist.sh" "$c" >/dev/null || echo "netlist $c failed"; done
pass=0; failn=0
for t in "$here"/t_*; do
  name=$(basename "$t")
  echo "== $name"
  case $t in *.py) python3 "$t" ;; *) sh "$t" ;; esac
  if [ $? -eq 0 ]; then pass=$((pass+1)); else failn=$((failn+1)); echo "   $name FAILED"; fi
done
echo "$pass passed, $failn failed"
[ $failn -eq 0 ]
