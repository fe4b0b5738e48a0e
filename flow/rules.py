#!/usr/bin/env python3
"""Collect the kit's DRC rule values, by rule name, into one file for the generator.

Most values live in the deck's own JSON (sg13g2_tech_default.json, key "drc_rules").
A few npn rules are written as literals in sg13g2_maximal.drc only (npnG2.d1 ...):
they are read from the deck text, next to the rule name they are output under.

The wiring's resistance, which sizes high-current connections (gen/src/slice.cpp) and the
composed cells' power stacks (gen/src/compose.cpp), comes from the kit's parasitic tech file
(libs.tech/parasitics/itf/sg13g2_typ.itf, the values the RC extraction uses): "cut_ohm", the
resistance of one cut of each via layer at its drawn size (RPV of a via of AREA, scaled to
the deck's cut size), and "sheet_ohm", each metal's RPSQ.

One router rule comes from the kit's technology LEF (the one OpenROAD reads), not the DRC
deck: "single_cut_width", per metal, the width above which a wire takes two cuts of the via
above it (MINIMUMCUT 2 WIDTH). The router lands one cut on a pin, so a LEF pin is never wider
(gen/src/view_writers.cpp).
"""
import json
import os
import re
import sys

DECKS = "libs.tech/klayout/tech/drc/rule_decks"
ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
# each via layer's drawn cut size, by the deck's rule name
CUT_RULE = {"Via1": "V1_a", "Via2": "Vn_a", "Via3": "Vn_a", "Via4": "Vn_a", "TopVia1": "TV1_a", "TopVia2": "TV2_a"}
OUTPUT = re.compile(r'end\.\(\)\.output\("([A-Za-z0-9_.]+)"')
UM = re.compile(r"([0-9]+\.[0-9]+)\.um")


def literal_rules(text):
    """Rule name -> value for checks written as '-> do ... X.um ... end.().output("NAME"'."""
    found = {}
    for block in text.split("-> do")[1:]:
        name = OUTPUT.search(block)
        values = UM.findall(block[:name.start()]) if name else []
        if values:
            found[name.group(1).replace(".", "_")] = float(values[-1])
    return found


def itf_resistance(path, rules):
    """({via: ohm per drawn cut}, {metal: ohm per square}) from the kit's ITF file."""
    cut, sheet = {}, {}
    for line in open(path):
        m = re.match(r"\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{(.*)\}", line)
        if not m:
            continue
        kv = dict(re.findall(r"(\w+)\s*=\s*([\w.+-]+)", m.group(3)))
        if m.group(1) == "CONDUCTOR" and "RPSQ" in kv and m.group(2).startswith(("Metal", "TopMetal")):
            sheet[m.group(2)] = float(kv["RPSQ"])
        elif m.group(1) == "VIA" and m.group(2) in CUT_RULE and "RPV" in kv and "AREA" in kv:
            a = rules[CUT_RULE[m.group(2)]]
            cut[m.group(2)] = round(float(kv["RPV"]) * float(kv["AREA"]) / (a * a), 6)
    missing = [v for v in CUT_RULE if v not in cut]
    if missing:
        sys.exit(f"rules: {path} gives no resistance for {', '.join(missing)}")
    return cut, sheet


def single_cut_widths(path):
    """{metal: width in um above which the router needs two cuts} from the tech LEF."""
    text = open(path).read()
    widths = {}
    for name, body in re.findall(r"^LAYER (Metal\d)\n(.*?)^END \1", text, re.S | re.M):
        m = re.search(r"MINIMUMCUT\s+2\s+WIDTH\s+([\d.]+)", body)
        if m:
            widths[name] = float(m.group(1))
    if "Metal2" not in widths:
        sys.exit(f"rules: {path} states no MINIMUMCUT for Metal2")
    return widths


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: rules.py OUT.json")
    pdk = os.environ.get("PDK_ROOT")
    kit = os.path.join(pdk or "", "ihp-sg13g2")
    src = os.path.join(kit, DECKS, "sg13g2_tech_default.json")
    deck = os.path.join(kit, DECKS, "sg13g2_maximal.drc")
    itf = os.path.join(kit, ITF)
    if not pdk or not os.path.isfile(src) or not os.path.isfile(deck):
        sys.exit(f"rules: no IHP SG13G2 kit at PDK_ROOT={pdk!r} (need {DECKS}/sg13g2_tech_default.json)")
    if not os.path.isfile(itf):
        sys.exit(f"rules: the kit's parasitic tech file {itf} is missing")
    lef = os.path.join(kit, TECH_LEF)
    if not os.path.isfile(lef):
        sys.exit(f"rules: the kit's technology LEF {lef} is missing")
    rules = dict(json.load(open(src))["drc_rules"])
    for name, value in sorted(literal_rules(open(deck).read()).items()):
        rules.setdefault(name, value)
    cut, sheet = itf_resistance(itf, rules)
    out = sys.argv[1]
    with open(out + ".tmp", "w") as f:
        json.dump({"source": "IHP SG13G2 DRC deck; resistances from " + ITF, "drc_rules": rules,
                   "cut_ohm": cut, "sheet_ohm": sheet, "single_cut_width": single_cut_widths(lef)},
                  f, indent=1, sort_keys=True)
    os.replace(out + ".tmp", out)


main()
