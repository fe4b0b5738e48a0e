#!/usr/bin/env bash
# OpenSTA reads the Liberty with no warnings, times the 1:2 and 1:4 DEMUX netlists, and reports the
# latch's clock-to-Q within 10 % of ngspice on the extracted netlist (off the table grid).
source "$(dirname "$0")/../lib.sh"
STA=$TOP/flow/sta
# every corner's Liberty (sim/liberty.py names: typ, fast, slow)
stems=$(python3 "$TOP/sim/liberty.py" names)
typ=${stems%% *}
for s in $stems; do
  k=$(echo "$s" | cut -d_ -f3)
  LIB="$BUILD/lib/$s.lib" PERIOD=100 sta -no_init -exit "$STA/demux.tcl" > "$WORK/demux_$k.txt" 2>&1 \
    || die "sta failed on the DEMUX ($k): $(tail -3 "$WORK/demux_$k.txt")"
  ! grep -qiE "warning|error" "$WORK/demux_$k.txt" || die "sta warns ($k): $(grep -iE 'warning|error' "$WORK/demux_$k.txt" | head -2)"
  for ff in xd1 xd2; do
    grep -q "^Endpoint: $ff " "$WORK/demux_$k.txt" || die "no timed path to $ff ($k)"
  done
  ! grep -q VIOLATED "$WORK/demux_$k.txt" || die "the DEMUX misses timing at 10 Gb/s ($k)"
  ok "DEMUX at 10 Gb/s ($k): $(grep -c 'slack (MET)' "$WORK/demux_$k.txt") paths met, no warning"
done
# the 1:4 DEMUX netlist (flow/sta/ecl_demux14_sta.v): every flip-flop of both stages timed
for s in $stems; do
  k=$(echo "$s" | cut -d_ -f3)
  LIB="$BUILD/lib/$s.lib" PERIOD=100 DEMUX=ecl_demux14 sta -no_init -exit "$STA/demux.tcl" > "$WORK/demux14_$k.txt" 2>&1 \
    || die "sta failed on the 1:4 DEMUX ($k): $(tail -3 "$WORK/demux14_$k.txt")"
  ! grep -qiE "warning|error" "$WORK/demux14_$k.txt" || die "sta warns ($k): $(grep -iE 'warning|error' "$WORK/demux14_$k.txt" | head -2)"
  for ff in xa1 xa2 xb1 xb2 xc1 xc2; do
    grep -q "^Endpoint: $ff " "$WORK/demux14_$k.txt" || die "no timed path to $ff of the 1:4 DEMUX ($k)"
  done
  ! grep -q VIOLATED "$WORK/demux14_$k.txt" || die "the 1:4 DEMUX misses timing at 10 Gb/s ($k)"
  ok "1:4 DEMUX at 10 Gb/s ($k): $(grep -c 'slack (MET)' "$WORK/demux14_$k.txt") paths met, no warning"
done
# sta is not silent on a broken library: a copy with a brace missing
sed '0,/^  cell (ecl_databuf) {/s//  cell (ecl_databuf) /' "$BUILD/lib/$typ.lib" > "$WORK/broken.lib"
LIB="$WORK/broken.lib" PERIOD=100 sta -no_init -exit "$STA/demux.tcl" > "$WORK/broken.txt" 2>&1 || true
grep -qiE "warning|error" "$WORK/broken.txt" || die "sta said nothing about a broken library"
# clock-to-Q of the latch: OpenSTA against ngspice at 7 ps, 5 fF
LIB="$BUILD/lib/$typ.lib" SLEW=7 LOAD=5 sta -no_init -exit "$STA/latch.tcl" > "$WORK/latch.txt" 2>&1
sta_ps=$(awk '/CK v -> Q \^/{f=1} f && /^Delay =/{print $3; exit}' "$WORK/latch.txt")
[ -n "$sta_ps" ] || die "no CK->Q delay in the sta report"
python3 "$TOP/sim/liberty.py" arc --cell ecl_dlatch_lo --corner typ --slew 7 --load 5 \
  --netlist "$BUILD/pex/ecl_dlatch_lo/ecl_dlatch_lo.pex.spice" --lib "$BUILD/lib/$typ.lib" --out "$WORK" > "$WORK/arc.txt" || true
spice_ps=$(sed -n 's/.*ngspice \([0-9.]*\) ps.*/\1/p' "$WORK/arc.txt")
[ -n "$spice_ps" ] || die "no ngspice CK->Q: $(cat "$WORK/arc.txt")"
python3 -c "import sys; s, n = $sta_ps, $spice_ps; sys.exit(0 if abs(s - n) <= 0.1 * n else 1)" \
  || die "OpenSTA CK->Q $sta_ps ps vs ngspice $spice_ps ps: more than 10 % apart"
ok "latch CK->Q: OpenSTA $sta_ps ps, ngspice (extracted) $spice_ps ps"
