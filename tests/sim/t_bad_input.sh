#!/bin/sh
# Bad input stops the bench runner with one clear line on stderr and exit code 2:
# an unknown corner, a missing kit, a missing netlist.
top=$(cd "$(dirname "$0")/../.." && pwd)
out=$top/build/tests/bad_input; mkdir -p "$out"
fail=0
expect() {  # name, then the command
  name=$1; shift
  "$@" >"$out/$name.out" 2>"$out/$name.err"; rc=$?
  n=$(wc -l <"$out/$name.err")
  if [ $rc -eq 2 ] && [ "$n" -eq 1 ] && [ ! -s "$out/$name.out" ]; then
    echo "ok   $name: $(cat "$out/$name.err")"
  else
    echo "FAIL $name: rc=$rc, $n stderr lines, stdout $(wc -c <"$out/$name.out") bytes"; fail=1
  fi
}
cell=ecl_dlatch_lo
nl=$top/build/netlist/$cell.spice
expect bad_corner python3 "$top/sim/run.py" --cell $cell --netlist "$nl" --corner fast
expect missing_kit env PDK_ROOT=/nonexistent/pdk python3 "$top/sim/run.py" --cell $cell --netlist "$nl" --corner typ
expect missing_netlist python3 "$top/sim/run.py" --cell $cell --netlist "$out/none.spice" --corner typ
expect no_recipe python3 "$top/sim/run.py" --cell nosuch_cell --netlist "$nl" --corner typ
expect netlist_missing_kit env PDK_ROOT=/nonexistent/pdk "$top/sim/netlist.sh" $cell "$out/nl"
# and the good call does not stop there (it runs and prints its summary on stdout)
python3 "$top/sim/run.py" --cell $cell --netlist "$nl" --corner typ --out "$out/good" >"$out/good.out" 2>&1
if grep -q "^$cell typ " "$out/good.out"; then echo "ok   good input runs"; else echo "FAIL good input"; fail=1; fi
exit $fail
