#!/usr/bin/env bash
# Damage classes h (W/L past tolerance) and i (ports swapped) on one latch, step by step, with
# the kit's LVS alone (flow/lvs.py) and the suite's own code (flow/damage_suite.py):
#  - the tolerance the kit deck applies, read from the deck: none (exact) for npn13G2 and rppd,
#    1 % of A and P for the dpantenna diode; the reader fails on a deck that changes it or
#    lacks the class (a check that cannot run fails);
#  - W/L just past it fails LVS (QQ1's le, RRT's l one step of the CDL's 6 significant digits
#    up); the tolerance being zero there, nothing expressible at those digits lies inside it:
#    a change below KLayout's rounding (5.6e-7 relative) passes, which is no tolerance;
#  - where the tolerance is not zero (ecl_antenna's dpantenna, 1 % of A = w*l), l just inside
#    passes and l just past fails;
#  - the one-instance wrapper: undamaged it passes; D/CK or GND/VEE swapped in the cell's
#    .subckt line fails through it;
#  - the same swapped .subckt line on the lone cell passes LVS: the kit LVS pairs a lone cell's
#    pins by topology and name, so the port order is never seen alone (docs/specification.md, Damage classes, class i). That is a
#    limit of LVS alone, asserted as what is true, and the reason class i needs its wrapper.
source "$(dirname "$0")/../lib.sh"
cell=ecl_dlatch_lo
ant=ecl_antenna
gds=$BUILD/cells/$cell/$cell.gds
# the reference copies, made by the suite's own functions
python3 - "$WORK" <<PY || die "could not make the damaged netlists"
import os, shutil, sys
sys.path.insert(0, "$TOP/flow")
import damage_suite as ds
w = sys.argv[1]
cell, ant = "$cell", "$ant"
net = ds.Cdl(ds.cdl(cell))

def write(name, text):
    open(os.path.join(w, name), "w").write(text)

# the tolerances, read from the kit's deck
cls, where, npn = ds.deck_compare("npn13G2")
assert (cls, npn["le"], npn["we"]) == ("CustomBJT4", (0.0, 0.0), (0.0, 0.0)), (cls, npn)
cls, where, res = ds.deck_compare("rppd")
assert (cls, res["l"], res["w"]) == ("DeviceCustomRes", (0.0, 0.0), (0.0, 0.0)), (cls, res)
cls, where, dio = ds.deck_compare("dpantenna")
assert cls == "EnDiode" and dio == {"A": (0.0, 0.01), "P": (0.0, 0.01)}, (cls, dio)
print("deck: npn13G2 we/le and rppd w/l compared exactly (tolerance 0); dpantenna A and P within 1 % (" + where + ")")
# the reader follows the deck: a copy with a 5 % tolerance on le, and one without the class
deck = os.path.join(w, "deck")
shutil.copytree(ds.LVS_DECK, deck)
bjt = os.path.join(deck, "rule_decks", "custom_bjt_extractor.lvs")
text = open(bjt).read()
anchor = "    enable_parameter('Nx', true)\n    enable_parameter('m', true)\n"
assert text.count(anchor) == 1, "the deck's CustomBJT4 is not as this test knows it"
open(bjt, "w").write(text.replace(anchor, anchor + "    self.equal_parameters = "
                                  "RBA::EqualDeviceParameters::new(parameter_id('le'), 0.0, 0.05)\n"))
ds.LVS_DECK = deck
_, _, loose = ds.deck_compare("npn13G2")
assert loose == {"le": (0.0, 0.05)}, loose
open(bjt, "w").write(text.replace("class CustomBJT4 <", "class CustomBJT4x <"))
try:
    ds.deck_compare("npn13G2")
    raise AssertionError("a deck without CustomBJT4 was read")
except ds.DeckError as e:
    print("deck without the class:", e)
ds.LVS_DECK = os.path.join(ds.KIT, "libs.tech", "klayout", "tech", "lvs")

# h: QQ1's le (the suite's pick) and RRT's l just past; le below KLayout's rounding
dev = net.sized_device(cell)
assert (dev["name"], dev["key"]) == ("QQ1", "le"), dev
past, inside, q, moved = ds.just_past(dev, npn)
assert inside is None and abs(past - 9.00001e-07) < 1e-18, (past, inside)
write("le_past.cdl", net.with_token(dev["line"], dev["token"], "le=" + ds.fmt6(past)))
write("le_rounding.cdl", net.with_token(dev["line"], dev["token"], "le=9.000005e-07"))
rt = next((n, t) for n, t in net.subs[cell]["body"] if t[0] == "RRT")
dims = {x.split("=")[0]: ds.spice_number(x.split("=")[1]) for x in rt[1] if x.split("=")[0] in ("w", "l")}
tok = next(x for x in rt[1] if x.startswith("l="))
rdev = dict(dev, line=rt[0], name="RRT", model="rppd", key="l", token=tok, value=dims["l"], dims=dims)
past, inside, q, moved = ds.just_past(rdev, res)
assert inside is None and abs(past - 5.00001e-07) < 1e-18, past
write("l_past.cdl", net.with_token(rt[0], tok, "l=" + ds.fmt6(past)))
print(f"h: QQ1 le 900e-9 -> 9.00001e-07, RRT {tok} -> l={ds.fmt6(past)} (one step at 6 significant digits)")
# h where the tolerance is not zero: the antenna's diode, just inside and just past
anet = ds.Cdl(ds.cdl(ant))
adev = anet.sized_device(ant)
past, inside, q, moved = ds.just_past(adev, dio)
assert adev["model"] == "dpantenna" and q == "A" and inside is not None, (adev, inside, q)
write("ant_past.cdl", anet.with_token(adev["line"], adev["token"], f"{adev['key']}={ds.fmt6(past)}"))
write("ant_inside.cdl", anet.with_token(adev["line"], adev["token"], f"{adev['key']}={ds.fmt6(inside)}"))
print(f"h: {ant} {adev['name']} {adev['token']} -> {ds.fmt6(inside)} (inside) / {ds.fmt6(past)} (past, A {moved:+.4%})")

# i: the wrapper and the swapped .subckt lines
ports = net.ports(cell)
parent = f".subckt {cell}_wrap {' '.join(ports)}\nX1 {' '.join(ports)} {cell}\n.ends\n"
write("wrap.cdl", parent + net.text)
for tag, pair in (("dck", ("D", "CK")), ("gv", ("GND", "VEE"))):
    swapped = net.with_ports_swapped(cell, pair)
    write(f"wrap_{tag}.cdl", parent + swapped)
    write(f"lone_{tag}.cdl", swapped)
PY
"$PYTHON_EXE" "$TOP/flow/klayout/damage.py" gds="$gds" out="$WORK/${cell}_wrap.gds" cell=$cell op=wrap \
  || die "could not make the wrapper"
lvs() {  # lvs NAME GDS NETLIST TOP: flow/lvs.py's exit code; its verdict in WORK/NAME.json
  set +e
  "$PYTHON_EXE" "$TOP/flow/lvs.py" "$2" "$3" "$4" "$WORK/$1" "$WORK/$1.json" > "$WORK/$1.log" 2>&1
  local rc=$?
  set -e
  cat "$WORK/$1.log"
  return $rc
}
expect() {  # expect RC NAME ...: lvs NAME ... must exit RC
  local want=$1 rc=0; shift
  lvs "$@" || rc=$?
  [ "$rc" -eq "$want" ] || die "$1: LVS exit $rc, want $want"
}
# h
expect 1 le_past "$gds" "$WORK/le_past.cdl" $cell
grep -q "device Q1 parameters differ (le 0.9 / 0.900001)" "$WORK/le_past.json" || die "le_past: not named as QQ1's le"
ok "h: QQ1 le one 6-digit step past the deck's tolerance (0) fails LVS, naming the device"
expect 1 l_past "$gds" "$WORK/l_past.cdl" $cell
grep -q "device RT parameters differ (l 0.5 / 0.500001)" "$WORK/l_past.json" || die "l_past: not named as RRT's l"
ok "h: RRT l one 6-digit step past the deck's tolerance (0) fails LVS, naming the device"
expect 0 le_rounding "$gds" "$WORK/le_rounding.cdl" $cell
ok "h: the deck's tolerance is zero: no W/L at the CDL's 6 digits lies inside it; a change below KLayout's rounding (le 9.000005e-07) passes"
expect 0 ant_inside "$BUILD/cells/$ant/$ant.gds" "$WORK/ant_inside.cdl" $ant
expect 1 ant_past "$BUILD/cells/$ant/$ant.gds" "$WORK/ant_past.cdl" $ant
grep -q "device D1 parameters differ (A 0.6084 / " "$WORK/ant_past.json" || die "ant_past: not named as DD1's area"
ok "h: where the deck's tolerance is 1 % ($ant's dpantenna), l just inside passes and l just past fails"
# i
expect 0 wrap "$WORK/${cell}_wrap.gds" "$WORK/wrap.cdl" ${cell}_wrap
ok "i: the undamaged wrapper passes LVS (the class's control)"
expect 1 wrap_dck "$WORK/${cell}_wrap.gds" "$WORK/wrap_dck.cdl" ${cell}_wrap
grep -q "layout pin CK matched to schematic pin D" "$WORK/wrap_dck.json" || die "wrap_dck: the pins are not named"
ok "i: D/CK swapped in the .subckt line fails LVS through the wrapper"
expect 1 wrap_gv "$WORK/${cell}_wrap.gds" "$WORK/wrap_gv.cdl" ${cell}_wrap
grep -q "layout pin GND matched to schematic pin VEE" "$WORK/wrap_gv.json" || die "wrap_gv: the pins are not named"
ok "i: GND/VEE swapped in the .subckt line fails LVS through the wrapper"
# the limit: the same lines on the lone cell pass (if this starts failing, LVS alone has learnt
# to see the port order: make it a check and say so in docs/signoff.md)
expect 0 lone_dck "$gds" "$WORK/lone_dck.cdl" $cell
expect 0 lone_gv "$gds" "$WORK/lone_gv.cdl" $cell
ok "i: limit of LVS alone, as the specification's damage class i states: the same swapped .subckt lines on the lone cell pass (pins paired by name)"
