#!/usr/bin/env bash
# Every RC netlist holds wire resistance on every net joining two devices or a device and a
# pin (flow/rc_check.py), and the check fails on damaged copies: the latch's RC netlist with
# the resistors of one net deleted, and its C-only netlist (no resistance at all).
# Bad input: one line, exit 2.
source "$(dirname "$0")/../lib.sh"
n=0
for c in $CELLS; do
  f=$BUILD/rc/$c/$c.rc.spice
  [ -f "$f" ] || die "no RC netlist for $c (make rc)"
  python3 "$TOP/flow/rc_check.py" --cell $c "$f" > /dev/null || die "$c: $(python3 "$TOP/flow/rc_check.py" --cell $c "$f" 2>&1)"
  grep -q '^Rw' "$f" && n=$((n + 1))
done
[ "$n" -gt 0 ] || die "no RC netlist holds a wire resistor"
ok "every cell's RC netlist holds its nets' resistors ($n of $(echo $CELLS | wc -w) cells with wire resistors)"
cell=ecl_dlatch_lo
f=$BUILD/rc/$cell/$cell.rc.spice
net=$(awk '/^Rw/ {sub(/_(d|r)[0-9]+$/, "", $2); print $2; exit}' "$f")
awk -v n="$net" '!($1 ~ /^Rw/ && (index($2, n "_") == 1 || index($3, n "_") == 1))' "$f" > "$WORK/cut.rc.spice"
cmp -s "$f" "$WORK/cut.rc.spice" && die "no resistor of net $net removed"
set +e
msg=$(python3 "$TOP/flow/rc_check.py" --cell $cell "$WORK/cut.rc.spice" 2>&1); rc=$?
msg2=$(python3 "$TOP/flow/rc_check.py" --cell $cell "$BUILD/pex/$cell/$cell.pex.spice" 2>&1); rc2=$?
msg3=$(python3 "$TOP/flow/rc_check.py" --cell $cell "$WORK/none.spice" 2>&1); rc3=$?
set -e
[ $rc -eq 1 ] && grep -q "$net" <<< "$msg" || die "the copy without net $net's resistors passes (exit $rc: $msg)"
ok "resistors of net $net deleted: $msg"
[ $rc2 -eq 1 ] || die "the C-only netlist passes the check (exit $rc2)"
ok "C-only netlist: ${msg2:0:120}..."
[ $rc3 -eq 2 ] && [ $(wc -l <<< "$msg3") -eq 1 ] || die "missing netlist: exit $rc3, $msg3"
ok "missing netlist: $msg3"
