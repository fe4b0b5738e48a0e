#!/usr/bin/env bash
# Every extracted netlist is a drop-in for its schematic subckt (same name, same pins in the
# same order, sub! global, devices as X instances of the kit's subckts); pex_netlist.py
# stops with one line, exit 2 and no file when kpex or the kit is missing.
source "$(dirname "$0")/../lib.sh"
need_list cells $CELLS
for cell in $CELLS; do
  net=$BUILD/pex/$cell/$cell.pex.spice
  [ -f "$net" ] || die "no extracted netlist $net (make pex)"
  a=$(grep -m1 "^\.subckt $cell " "$BUILD/netlist/$cell.spice") || die "$cell: no .subckt line in its schematic netlist"
  b=$(grep -m1 "^\.subckt $cell " "$net") || die "$cell: no .subckt line in its extracted netlist"
  [ "$a" = "$b" ] || die "$cell: '$b' is not the schematic's '$a'"
  ! grep -qi '^\.global' "$BUILD/netlist/$cell.spice" || grep -qx '\.GLOBAL sub!' "$net" \
    || die "$cell: the schematic's global substrate sub! is not .GLOBAL in the extracted netlist"
  bad=$(grep -v '^[*.]' "$net" | grep -v '^XPEX[0-9]* .* \(npn13G2\|rppd\|rsil\|ptap1\|ntap1\|cap_cmim\|dantenna\|dpantenna\)\( \|$\)' | grep -v '^C' || true)
  [ -z "$bad" ] || die "$cell: lines that are neither kit devices nor capacitors: $bad"
  ! grep -q '\$' "$net" || die "$cell: a \$ left in the netlist"
done
ok "$(echo $CELLS | wc -w) extracted netlists: schematic pins in order, kit subckts only"
tap=ecl_tap
args=(--cell $tap --gds "$BUILD/cells/$tap/$tap.gds" --schematic "$BUILD/netlist/$tap.spice" --out "$WORK/o.spice")
set +e
m1=$(python3 "$TOP/flow/pex_netlist.py" "${args[@]}" --kpex "$WORK/no-kpex" 2>&1); r1=$?
mkdir -p "$WORK/pdk/nokit"   # a kit root holding the made-up kit nokit, not IHP SG13G2
m2=$(PDK_ROOT=$WORK/pdk python3 "$TOP/flow/pex_netlist.py" "${args[@]}" --kpex "$TOP/.venv-pex/bin/kpex" 2>&1); r2=$?
set -e
[ "$r1" -eq 2 ] && [ "$(wc -l <<< "$m1")" -eq 1 ] || die "missing kpex: exit $r1, '$m1'"
[ "$r2" -eq 2 ] && [ "$(wc -l <<< "$m2")" -eq 1 ] || die "missing kit: exit $r2, '$m2'"
[ ! -e "$WORK/o.spice" ] && [ ! -e "$WORK/o.spice.tmp" ] || die "a file was written"
ok "missing kpex: '$m1'; missing kit: '$m2'; nothing written"
