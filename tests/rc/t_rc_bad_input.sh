#!/usr/bin/env bash
# flow/rc_netlist.py on bad input: one line on stderr, exit 2 (cannot run) or 1 (the
# extraction is wrong), and no output file (not even a half-written one).
source "$(dirname "$0")/../lib.sh"
cell=ecl_dlatch_lo
VPY=$TOP/.venv-pex/bin/python
lvsdb=$BUILD/pex/$cell/kpex/${cell}__$cell/$cell.lvsdb.gz
[ -f "$lvsdb" ] || die "no kpex database for $cell (make pex)"
run() {  # run WANT_EXIT TAG ARGS...: the exit code, one line, nothing written
  local want=$1 tag=$2; shift 2
  set +e; msg=$("$VPY" "$TOP/flow/rc_netlist.py" --out "$WORK/$tag.rc.spice" --json "$WORK/$tag.json" "$@" 2>&1 >/dev/null); rc=$?; set -e
  [ "$rc" -eq "$want" ] || die "$tag: exit $rc, want $want ($msg)"
  [ "$(wc -l <<< "$msg")" -eq 1 ] || die "$tag: more than one line: $msg"
  ls "$WORK"/$tag.* > /dev/null 2>&1 && die "$tag: output written"
  ok "$tag: exit $rc: $msg"
}
args=(--lvsdb "$lvsdb" --gds "$BUILD/cells/$cell/$cell.gds" --pex "$BUILD/pex/$cell/$cell.pex.spice")
run 2 missing-gds --cell $cell --lvsdb "$lvsdb" --gds "$WORK/none.gds" --pex "$BUILD/pex/$cell/$cell.pex.spice"
run 2 wrong-cell --cell ecl_no_such "${args[@]}"
echo "not a database" > "$WORK/bad.lvsdb"
run 2 bad-lvsdb --cell $cell --lvsdb "$WORK/bad.lvsdb" --gds "$BUILD/cells/$cell/$cell.gds" --pex "$BUILD/pex/$cell/$cell.pex.spice"
# a C-only netlist that lost a device: the lvsdb's device has no line to rewrite
grep -v '^XPEX5 ' "$BUILD/pex/$cell/$cell.pex.spice" > "$WORK/lost.pex.spice"
run 1 lost-device --cell $cell --lvsdb "$lvsdb" --gds "$BUILD/cells/$cell/$cell.gds" --pex "$WORK/lost.pex.spice"
# a kit without its parasitic tech file
mkdir -p "$WORK/kit/ihp-sg13g2/libs.tech"
ln -s "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout" "$WORK/kit/ihp-sg13g2/libs.tech/klayout"
set +e; msg=$(PDK_ROOT=$WORK/kit "$VPY" "$TOP/flow/rc_netlist.py" --cell $cell "${args[@]}" --out "$WORK/noitf.rc.spice" 2>&1); rc=$?; set -e
[ $rc -eq 2 ] && [ ! -e "$WORK/noitf.rc.spice" ] && grep -q itf <<< "$msg" || die "kit without ITF: exit $rc ($msg)"
ok "kit without its ITF file: $msg"
