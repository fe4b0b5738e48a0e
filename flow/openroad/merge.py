#!/usr/bin/env python3
"""Merge the cells' GDS into a routed block DEF: one GDS for the kit's DRC and LVS.

usage: merge.py BLOCK.def TOP OUT.gds BUILD_DIR LEF [LEF ...]   (run with $PYTHON_EXE)
The DEF is read with the kit's own layer map (libs.tech/klayout/tech/sg13g2.map): routing,
vias, the power grid, and the block pins as labels on the metals' text layers. Each
component's LEF abstract is then replaced by the cell's own GDS (BUILD_DIR/cells/<c>/<c>.gds),
copied cell by cell so that PCell variants of different cells never merge by name. The
cells' own pin texts are left out of the copies (as in the abutment array): under flat
extraction they would become top-level pins; the block's pins carry labels of their own.
Exit 2 when a component has no GDS.
"""
import os
import sys

import klayout.db as kdb

TEXT_LAYERS = ((8, 25), (10, 25), (126, 25))  # Metal1, Metal2, TopMetal1 (a composed cell's power straps)


def main():
    if len(sys.argv) < 6:
        sys.exit("usage: merge.py BLOCK.def TOP OUT.gds BUILD_DIR LEF [LEF ...]")
    def_path, top_name, out, build = sys.argv[1:5]
    lefs = [os.path.abspath(p) for p in sys.argv[5:]]  # KLayout resolves relative LEF paths from the DEF
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = os.path.join(kit, "sg13g2.map")
    cfg.lef_files = lefs
    cfg.read_lef_with_def = False
    cfg.dbu = 0.001
    # No net/instance/pin name properties on the shapes: the GDS carries geometry and the
    # pin labels only (the kit's DRC crashed now and then in its deep-mode property
    # handling on a layout full of them).
    cfg.net_property_name = None
    cfg.instance_property_name = None
    cfg.pin_property_name = None
    ly = kdb.Layout()
    ly.read(def_path, opt)
    top = ly.cell(top_name)
    if top is None:
        sys.exit(f"merge: no cell {top_name} in {def_path}")
    masters = sorted({ly.cell(i.cell_index).name for i in top.each_inst()})
    for name in masters:
        if name.startswith("VIA"):
            continue
        gds = os.path.join(build, "cells", name, name + ".gds")
        if not os.path.isfile(gds):
            print(f"merge: component master {name} has no GDS {gds}", file=sys.stderr)
            sys.exit(2)
        target = ly.cell(name)
        target.clear()  # the LEF abstract (pins, OBS) goes; the real layout comes in
        src = kdb.Layout()
        src.read(gds)
        target.copy_tree(src.cell(name))
        for sub in [target] + [ly.cell(ci) for ci in target.each_child_cell()]:
            for ld in TEXT_LAYERS:
                li = ly.find_layer(*ld)
                if li is not None:
                    sub.shapes(li).clear()
    # Keep only what the top cell uses.
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        c = ly.cell(ci)
        if c is not None and c.parent_cells() == 0:
            ly.delete_cell(ci)
    opt_w = kdb.SaveLayoutOptions()
    opt_w.gds2_write_timestamps = False
    ly.write(out + ".tmp", opt_w)
    os.replace(out + ".tmp", out)
    print(f"merge: {top_name}: {len(masters)} masters, {sum(1 for _ in top.each_inst())} instances -> {out}")


main()
