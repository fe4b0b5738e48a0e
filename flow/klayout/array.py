"""The abutment array: every laid-out cell in rows that abut left/right and share rails
top/bottom, in both row orientations (klayout -zz -r array.py).

-rd cells="a b c" -rd build=BUILD_DIR -rd out=ARRAY.gds -rd netlist=ARRAY.cdl -rd template=T.json
Rows from the bottom: R0 (all cells), MX (all cells, mirrored: shares GND with R0),
R0 (all cells again: shares VEE with the MX row). The matching schematic netlist is written
beside it: one instance per placed cell, rails per shared rail, bias per row, every signal
pin on its own net.
"""
import json
import os
import re
import sys
import pya

g = globals()
for k in ("cells", "build", "out", "netlist", "template"):
    if not g.get(k):
        sys.exit("array: usage: -rd cells='...' -rd build=DIR -rd out=F.gds -rd netlist=F.cdl")
cells = g["cells"].split()
build = g["build"]

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("ecl_array")
height = None
loaded, texts = {}, {}
for name in cells:
    src = pya.Layout()
    src.read(os.path.join(build, "cells", name, name + ".gds"))
    c = ly.create_cell(name)
    c.copy_tree(src.cell(name))
    # Pin texts leave the cells' copies: under flat extraction they would become hundreds of
    # same-named top-level pins. Each instance's signal pins get a top-level text of their
    # own instead (below, named as the netlist names the net), and the rails theirs: every
    # net is named, so the flat comparison never has to tell identical instances apart by
    # trying (with three copies of ecl_demux14 that search did not finish).
    texts[name] = []
    for sub in [c] + [ly.cell(ci) for ci in c.each_child_cell()]:
        for ld in ((8, 25), (10, 25), (126, 25)):  # Metal1, Metal2, TopMetal1 (power straps) texts
            li = ly.find_layer(*ld)
            if li is None:
                continue
            if sub is c:
                texts[name] += [(ld, s.text.string, s.text.trans.disp) for s in sub.shapes(li).each() if s.is_text()]
            sub.shapes(li).clear()
    loaded[name] = c
    h = round(c.bbox().height())
    if height is not None and h != height:
        sys.exit(f"array: {name} is {h} dbu tall, the others {height}: not one slice height")
    height = h


def ports(cell):
    """Ports of a cell's schematic, from build/netlist/<cell>.cdl."""
    for line in open(os.path.join(build, "netlist", cell + ".cdl")):
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == cell:
            return t[2:]
    sys.exit(f"array: no .subckt {cell} in its netlist")


# Rows: (y offset, mirrored, GND net, VEE net, bias net).
rows = [(0, False, "GND_A", "VEE_A", "VBIAS_0"),
        (2 * height, True, "GND_A", "VEE_B", "VBIAS_1"),
        (2 * height, False, "GND_B", "VEE_B", "VBIAS_2")]
instances, pins_top = [], []
for r, (y, mirror, gnd, vee, bias) in enumerate(rows):
    x = 0
    for i, name in enumerate(cells):
        c = loaded[name]
        trans = pya.Trans(pya.Trans.M0, x, y) if mirror else pya.Trans(x, y)
        top.insert(pya.CellInstArray(c.cell_index(), trans))
        nets = []
        for p in ports(name):
            nets.append({"GND": gnd, "VEE": vee, "VBIAS": bias}.get(p, f"r{r}_{i}_{p}"))
        instances.append((f"X{r}_{i}", nets, name))
        for ld, pin, at in texts[name]:
            if pin not in ("GND", "VEE", "VBIAS"):
                net = f"r{r}_{i}_{pin}"
                if net not in pins_top:
                    pins_top.append(net)
                top.shapes(ly.layer(*ld)).insert(pya.Text(net, trans * pya.Trans(at)))
        x += round(c.bbox().width())

# Schematic: each cell's subcircuits once (first definition wins), then the array.
seen, blocks = set(), []
for name in cells:
    text = open(os.path.join(build, "netlist", name + ".cdl")).read()
    for m in re.finditer(r"^\.subckt (\S+).*?^\.ends\s*$", text, re.S | re.M | re.I):
        if m.group(1) not in seen:
            seen.add(m.group(1))
            blocks.append(m.group(0))
ports_top = ["GND_A", "GND_B", "VEE_A", "VEE_B", "VBIAS_0", "VBIAS_1", "VBIAS_2"]
lines = ["* The abutment array, written by flow/klayout/array.py", ".GLOBAL sub!"] + blocks
lines.append(".subckt ecl_array " + " ".join(ports_top + pins_top))
lines += [f"{n} {' '.join(nets)} {cell}" for n, nets, cell in instances]
lines.append(".ends")

# Top-level labels for the shared rails and the bias lines, so that they are ports.
m1txt = ly.layer(8, 25)
width = sum(round(loaded[c].bbox().width()) for c in cells)
for text, yy in (("VEE_A", 0), ("GND_A", height), ("VEE_B", 2 * height), ("GND_B", 3 * height)):
    top.shapes(m1txt).insert(pya.Text(text, pya.Trans(240, yy + (100 if yy == 0 else -100 if yy == 3 * height else 0))))
tpl = json.load(open(g["template"]))
pitch = round(tpl["m1_track_pitch_um"] * 1000)
bias_y = pitch // 2 + tpl["bias_track"] * pitch
for text, yy in (("VBIAS_0", bias_y), ("VBIAS_1", 2 * height - bias_y), ("VBIAS_2", 2 * height + bias_y)):
    top.shapes(m1txt).insert(pya.Text(text, pya.Trans(240, yy)))
opt = pya.SaveLayoutOptions()
opt.gds2_write_timestamps = False
ly.write(g["out"] + ".tmp", opt)
os.replace(g["out"] + ".tmp", g["out"])
with open(g["netlist"] + ".tmp", "w") as f:
    f.write("\n".join(lines) + "\n")
os.replace(g["netlist"] + ".tmp", g["netlist"])
print(f"array: {len(instances)} instances in {len(rows)} rows, {width / 1000:.2f} um wide")
