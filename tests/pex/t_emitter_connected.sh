#!/usr/bin/env bash
# Every npn13G2 emitter of the extracted latches shares its net with another device (Magic
# 8.3 with the kit tech leaves it unconnected): flow/pex_netlist.py --check on build/pex/.
# It fails on tests/cases/pex (the tail emitter cut from RT) and on copies of the extracted
# latch with each npn's emitter, one at a time, moved to a net of its own.
source "$(dirname "$0")/../lib.sh"
chk() { python3 "$TOP/flow/pex_netlist.py" --cell "$1" --check "$2"; }
for cell in $LATCHES; do
  net=$BUILD/pex/$cell/$cell.pex.spice
  [ -f "$net" ] || die "no extracted netlist $net (make pex)"
  n=$(grep -c ' npn13G2 ' "$net" || true); [ "$n" -eq 7 ] || die "$cell: $n npn13G2 extracted, want 7"
  chk $cell "$net" || die "$cell: the extracted netlist has a terminal connected to nothing"
  # each npn's emitter (4th field: X C B E S) cut in turn
  qs=$(awk '$6 == "npn13G2" {print $1}' "$net")
  [ "$(echo $qs | wc -w)" -eq 7 ] || die "$cell: $(echo $qs | wc -w) npn13G2 lines to cut, want 7 (the field layout changed?)"
  for q in $qs; do
    awk -v q=$q '$1 == q {$4 = "cut_" q} {print}' "$net" > "$WORK/$cell.$q.spice"
    set +e; msg=$(chk $cell "$WORK/$cell.$q.spice" 2>&1); rc=$?; set -e
    [ "$rc" -eq 1 ] && grep -q "$q.E" <<< "$msg" || die "$cell: emitter of $q cut, not caught (exit $rc: $msg)"
  done
  ok "$cell: 7 npn13G2 emitters connected; each cut one is caught"
done
set +e; msg=$(chk ecl_dlatch_lo "$TOP/tests/cases/pex/ecl_dlatch_lo_cut_emitter.pex.spice" 2>&1); rc=$?; set -e
[ "$rc" -eq 1 ] && grep -q 'XPEX5.E' <<< "$msg" || die "tests/cases/pex cut emitter not caught (exit $rc: $msg)"
ok "case file caught: $msg"
