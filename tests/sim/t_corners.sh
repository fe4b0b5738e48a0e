#!/usr/bin/env bash
# sim/corners.py sets what a corner says in the deck ngspice runs: the kit's sections, the
# temperature, VEE, and VBIAS from an instance of the bias reference fed from its own VEE source (the
# cell's I(VEE) stays its own); typ/wcs stay sim/run.py's decks. Bad input: one line, exit 2.
source "$(dirname "$0")/../lib.sh"
cell=ecl_dlatch_lo
n=$BUILD/netlist/$cell.spice
ref=$(python3 "$TOP/sim/cells.py" names --role bias)
b=$BUILD/netlist/$ref.spice
python3 "$TOP/sim/corners.py" --cell $cell --corner slow_vh --netlist "$n" --bias-netlist "$b" --out "$WORK/svh" > "$WORK/svh.log" \
  || die "the schematic latch fails at slow_vh: $(cat "$WORK/svh.log")"
deck=$(ls "$WORK"/svh/*/deck.sp | head -1)
for want in '^\.lib cornerHBT\.lib hbt_wcs$' '^\.lib cornerRES\.lib res_wcs$' '^\.temp 125$' '^VVEE VEE 0 -2\.835$' \
            '^XBIASREF VBIASREF 0 VEEB '$ref'$' '^VVEEB VEEB 0 -2\.835$' '^VVBIAS VBIAS VBIASREF 0$'; do
  grep -qE "$want" "$deck" || die "slow_vh deck has no line $want"
done
grep -q '^VVBIAS VBIAS 0 ' "$deck" && die "slow_vh deck still holds the ideal VBIAS source"
ok "slow_vh: wcs sections, 125 C, VEE -2.835 V, VBIAS from $ref ($(head -1 "$WORK/svh.log" | cut -c1-80))"
python3 "$TOP/sim/corners.py" --cell $cell --corner typ --netlist "$n" --out "$WORK/typ" > /dev/null || die "typ fails"
deck=$(ls "$WORK"/typ/*/deck.sp | head -1)
grep -q '^VVBIAS VBIAS 0 -1.57' "$deck" && ! grep -q '^\.temp' "$deck" || die "the typ deck is not sim/run.py's"
ok "typ: sim/run.py's deck (ideal VBIAS, no .temp)"
set +e
m1=$(python3 "$TOP/sim/corners.py" --cell $cell --corner fast --netlist "$n" --out "$WORK/f" 2>&1); r1=$?
m2=$(python3 "$TOP/sim/corners.py" --cell $cell --corner hot --netlist "$n" --out "$WORK/h" 2>&1); r2=$?
set -e
[ $r1 -eq 2 ] && [ "$(wc -l <<< "$m1")" -eq 1 ] || die "fast without a bias netlist: exit $r1: $m1"
[ $r2 -eq 2 ] && [ "$(wc -l <<< "$m2")" -eq 1 ] || die "unknown corner: exit $r2: $m2"
ok "bad input: $m1 / $m2"
