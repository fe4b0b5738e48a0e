#!/usr/bin/env bash
# Bad input stops the bench runner with one clear line on stderr and exit code 2, and
# nothing written: an unknown corner, a missing kit (PDK_ROOT holding only the made-up kit
# nokit), a missing netlist, an unknown cell, an unknown extraction, and an extraction the
# netlist's own header does not state (a schematic netlist called RC-extracted).
source "$(dirname "$0")/../lib.sh"
out=$WORK
mkdir -p "$out/pdk/nokit"   # a kit root that holds a kit, but not IHP SG13G2
fail=0
expect() {  # name, then the command
  local name=$1 rc n; shift
  set +e; "$@" >"$out/$name.out" 2>"$out/$name.err"; rc=$?; set -e
  n=$(wc -l <"$out/$name.err")
  if [ $rc -eq 2 ] && [ "$n" -eq 1 ] && [ ! -s "$out/$name.out" ] && [ ! -e "$out/$name.run" ]; then
    echo "ok   $name: $(cat "$out/$name.err")"
  else
    echo "FAIL $name: rc=$rc, $n stderr lines, stdout $(wc -c <"$out/$name.out") bytes$([ -e "$out/$name.run" ] && echo ", wrote $out/$name.run")"; fail=1
  fi
}
cell=ecl_dlatch_lo
nl=$BUILD/netlist/$cell.spice
run() { python3 "$TOP/sim/run.py" --cell "$1" --netlist "$2" --corner "$3" --out "$out/$4.run" "${@:5}"; }
expect bad_corner run $cell "$nl" fast bad_corner
expect missing_kit env PDK_ROOT="$out/pdk" python3 "$TOP/sim/run.py" --cell $cell --netlist "$nl" --corner typ --out "$out/missing_kit.run"
expect missing_netlist run $cell "$out/none.spice" typ missing_netlist
expect no_recipe run nosuch_cell "$nl" typ no_recipe
expect bad_extraction run $cell "$nl" typ bad_extraction --extraction pex
expect extraction_not_the_netlists run $cell "$nl" typ extraction_not_the_netlists --extraction rc
expect netlist_missing_kit env PDK_ROOT="$out/pdk" "$TOP/sim/netlist.sh" $cell "$out/netlist_missing_kit.run"
# and the good call does not stop there (it runs and prints its summary on stdout)
set +e; run $cell "$nl" typ good >"$out/good.out" 2>&1; set -e
if grep -q "^$cell typ " "$out/good.out"; then echo "ok   good input runs"; else echo "FAIL good input"; fail=1; fi
exit $fail
