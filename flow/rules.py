#!/usr/bin/env python3
"""Collect the kit's DRC rule values, by rule name, into one file for the generator.

Most values live in the deck's own JSON (sg13g2_tech_default.json, key "drc_rules").
A few npn rules are written as literals in sg13g2_maximal.drc only (npnG2.d1 ...):
they are read from the deck text, next to the rule name they are output under.
"""
import json
import os
import re
import sys

DECKS = "libs.tech/klayout/tech/drc/rule_decks"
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


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: rules.py OUT.json")
    pdk = os.environ.get("PDK_ROOT")
    kit = os.path.join(pdk or "", "ihp-sg13g2")
    src = os.path.join(kit, DECKS, "sg13g2_tech_default.json")
    deck = os.path.join(kit, DECKS, "sg13g2_maximal.drc")
    if not pdk or not os.path.isfile(src) or not os.path.isfile(deck):
        sys.exit(f"rules: no IHP SG13G2 kit at PDK_ROOT={pdk!r} (need {DECKS}/sg13g2_tech_default.json)")
    rules = dict(json.load(open(src))["drc_rules"])
    for name, value in sorted(literal_rules(open(deck).read()).items()):
        rules.setdefault(name, value)
    out = sys.argv[1]
    with open(out + ".tmp", "w") as f:
        json.dump({"source": "IHP SG13G2 DRC deck", "drc_rules": rules}, f, indent=1, sort_keys=True)
    os.replace(out + ".tmp", out)


main()
