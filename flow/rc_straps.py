#!/usr/bin/env python3
"""How much a composed cell's power straps carry: its rails' resistance with and without them.

usage: rc_straps.py --cell C --gds C.gds --lef C.lef --schematic C.spice --rc-json build/rc/C/rc.json
                    --kpex KPEX --pex-python VPY --work DIR --out straps.json

A composed cell's LEF has its TopMetal1 and TopMetal2 straps as GND and VEE ports
(gen/src/power.cpp). A copy of its GDS with the straps and their TopVia2 rows cut away
(flow/klayout/damage.py) is extracted the same way as the cell (kpex, then
flow/rc_netlist.py) and so fed along its Metal1 rail halves from the cell's two ends only.
For GND and VEE: the median resistance from the rail's feed to its device terminals with
the straps (build/rc) and without; the figure is the smaller of the two ratios
(cells/<cell>/targets.json states the floor: the straps are for rows hundreds of um long).
OUT is written last and whole; it is removed first. Exit 0 when written, 2 when it cannot
run (one line).
"""
import argparse
import os
import statistics
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "sim"))
import verdict  # noqa: E402  (written whole, removed first)
sys.path.insert(0, os.path.join(HERE, "openroad"))
import lef_check  # noqa: E402  (its LEF reader)

NETS = ("GND", "VEE")
STRAP_METALS = ("TopMetal1", "TopMetal2")
# what is cut, in this order (the kit's layer names): the TopMetal2 straps, the TopVia2 rows
# under them, the TopMetal1 straps
CUT_LAYERS = ("TopMetal2", "TopVia2", "TopMetal1")


def die(msg):
    sys.stderr.write("rc_straps: %s\n" % msg)
    sys.exit(2)


def run(cmd, what, env=None):
    p = subprocess.run(cmd, capture_output=True, text=True, env=env)
    if p.returncode != 0:
        die("%s failed: %s" % (what, (p.stderr.strip().splitlines() or ["exit %d" % p.returncode])[-1]))
    return p.stdout


def median_pin_ohm(rc_json, net):
    r, why = verdict.read_json(rc_json)
    try:
        return statistics.median(r["nets"][net]["pin_ohm"].values())
    except (TypeError, KeyError, statistics.StatisticsError):
        die("%s: no terminal resistances of %s (%s)" % (rc_json, net, why or "no pin_ohm"))


def ratio_min(nets):
    """The figure: the smaller of the nets' ratios (the rail the straps carry least), None
    when any net has none."""
    ratios = [n["ratio"] for n in nets.values()]
    return None if not ratios or None in ratios else min(ratios)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for k in ("cell", "gds", "lef", "schematic", "rc-json", "kpex", "pex-python", "work", "out"):
        ap.add_argument("--" + k, required=True)
    a = ap.parse_args()
    verdict.remove(a.out)
    for f in (a.gds, a.lef, a.schematic, a.rc_json, a.kpex, a.pex_python):
        if not os.path.exists(f):
            die("no %s" % f)
    macro = lef_check.parse_lef(a.lef)
    for net in NETS:
        missing = [m for m in STRAP_METALS if m not in macro["pins"].get(net, {}).get("rects", {})]
        if missing:
            die("%s: %s has no %s port (its strap)" % (a.lef, net, " or ".join(missing)))
    os.makedirs(a.work, exist_ok=True)
    w, h = ("%g" % (v * lef_check.DBU) for v in macro["size"])
    # the kit LVS (inside kpex) names its database after the GDS up to the first dot
    src, cut = a.gds, None
    for i, layer in enumerate(CUT_LAYERS):
        cut = os.path.join(a.work, "%s.nostrap%d.gds" % (a.cell, i))
        run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), os.path.join(HERE, "klayout", "damage.py"),
             "gds=" + src, "out=" + cut, "cell=" + a.cell, "op=cut-box:%s,0,0,%s,%s" % (layer, w, h)],
            "cutting %s" % layer)
        src = cut
    pex = os.path.join(a.work, "nostrap.pex.spice")
    run([sys.executable, os.path.join(HERE, "pex_netlist.py"), "--cell", a.cell, "--gds", cut, "--schematic", a.schematic,
         "--kpex", a.kpex, "--work", os.path.join(a.work, "kpex"), "--out", pex], "kpex on the copy without straps")
    lvsdb = os.path.join(a.work, "kpex", "%s__%s" % (a.cell, a.cell), "%s.lvsdb.gz" % a.cell)
    nostrap = os.path.join(a.work, "nostrap.json")
    run([a.pex_python, os.path.join(HERE, "rc_netlist.py"), "--cell", a.cell, "--lvsdb", lvsdb, "--gds", cut,
         "--pex", pex, "--out", os.path.join(a.work, "nostrap.rc.spice"), "--json", nostrap],
        "the RC extraction of the copy without straps")
    nets = {}
    for net in NETS:
        with_, without = median_pin_ohm(a.rc_json, net), median_pin_ohm(nostrap, net)
        nets[net] = {"with_straps_ohm": round(with_, 3), "without_straps_ohm": round(without, 3),
                     "ratio": round(without / with_, 2) if with_ > 0 else None}
    out = {"cell": a.cell, "nets": nets, "ratio_min": ratio_min(nets),
           "how": "median resistance from the rail's feed to its device terminals, straps cut / straps kept"}
    verdict.write_json(a.out, out)
    print("%s: straps carry the supply: %s" % (a.cell, ", ".join(
        "%s %.2f -> %.2f ohm (%sx)" % (k, v["with_straps_ohm"], v["without_straps_ohm"], v["ratio"]) for k, v in nets.items())))


if __name__ == "__main__":
    main()
