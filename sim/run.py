#!/usr/bin/env python3
"""Bench runner for the urchin-slices cells (standard library only).

  python3 sim/run.py --cell ecl_dlatch_lo --netlist build/netlist/ecl_dlatch_lo.spice --corner typ

The cell's recipe (cells/<cell>/recipe.py) names its bench kind and parameters; the benches
are sim/bench_logic.py, bench_demux.py, bench_buffer.py and bench_dc.py, on what they share
(sim/bench_core.py: the deck cells/<cell>/tb_<cell>.sp filled with the corner, the netlist to
simulate, schematic or extracted, the stimulus and the saved vectors; ngspice, Icarus for
the models). Writes build/sim/<cell>_<corner>/result.json (removed first: a run that stops leaves none) and
prints one summary line.
Exit 0 = every check passed, 1 = a check failed, 2 = bad input.
"""
import argparse, json, os, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_buffer  # noqa: E402
import bench_dc  # noqa: E402
import bench_demux  # noqa: E402
import bench_logic  # noqa: E402
import cells  # noqa: E402
import verdict  # noqa: E402
from bench_core import CORNERS, TOP, Bench, die  # noqa: E402

KINDS = {"logic": bench_logic.logic_bench, "divider": bench_logic.div_bench, "demux": bench_demux.bench,
         "buffer": bench_buffer.buffer, "driver": bench_buffer.driver, "bias": bench_dc.bias, "tap": bench_dc.tap,
         "decap": bench_dc.decap, "open": bench_dc.open_rails, "tie": bench_dc.tie, "antenna": bench_dc.antenna,
         "spare": bench_dc.spare}


EXTRACTIONS = ("schematic", "c", "rc")   # the netlist under test: schematic, C-only or RC-extracted


def extraction_of(netlist):
    """What a netlist is, from the header flow/pex_netlist.py and flow/rc_netlist.py write: rc,
    c (C-only), or schematic (any other netlist)."""
    with open(netlist) as f:
        head = "".join(f.readline() for _ in range(5))
    return "rc" if "post-layout RC netlist" in head else "c" if "post-layout netlist" in head else "schematic"


class Args(argparse.ArgumentParser):
    """Bad arguments are bad input: one line, exit 2."""

    def error(self, message):
        die(message)


def main(argv=None, bench=None):
    """argv: the command line (sys.argv[1:] when None); bench: a bench function to run in the
    recipe's kind's place (a test reading the 10 Gb/s checks of a DEMUX alone:
    bench_demux.at_10g)."""
    ap = Args(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True, help="SPICE netlist holding .subckt <cell> (schematic or extracted)")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--extraction", default=None, choices=EXTRACTIONS,
                    help="what the netlist is (read from its header when not given, and held against it): the "
                         "recipe's SWEEP says whether the rate is swept on it")
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    ap.add_argument("--out", default=None)
    ap.add_argument("--json", default=None, help="also write the result here")
    a = ap.parse_args(argv)
    # this run's verdict only: an earlier run's result is gone before anything can fail
    out = a.out or os.path.join(TOP, "build", "sim", "%s_%s" % (a.cell, a.corner))
    verdict.remove(os.path.join(out, verdict.RESULT_FILE), *([a.json] if a.json else []))
    if a.corner not in CORNERS:
        die("unknown corner '%s' (known: %s)" % (a.corner, ", ".join(sorted(CORNERS))))
    if not a.pdk_root or not os.path.isfile(os.path.join(a.pdk_root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")):
        die("kit not found: no ihp-sg13g2/libs.tech/ngspice/.spiceinit under PDK_ROOT '%s'" % a.pdk_root)
    if not os.path.isfile(a.netlist):
        die("netlist not found: %s" % a.netlist)
    said = extraction_of(a.netlist)
    if a.extraction and a.extraction != said:
        die("--extraction %s, but %s is a %s netlist (its header)" % (a.extraction, a.netlist, said))
    a.extraction = said
    try:
        recipe = cells.load(a.cell)
    except cells.RecipeError as e:
        die(str(e))
    if recipe.deck() is None:
        die("no bench deck cells/%s/tb_%s.sp (nor the base's)" % (a.cell, a.cell))
    kind = recipe.BENCH["kind"]
    if kind not in KINDS:
        die("cells/%s/recipe.py: unknown bench kind %r (known: %s)" % (a.cell, kind, ", ".join(sorted(KINDS))))
    a.out = out
    b = Bench(a)
    (bench or KINDS[kind])(b)
    checks = b.r["checks"]
    if not checks:
        b.check("ran", False, "no check ran")
    b.r["pass"] = all(c["ok"] for c in checks.values())
    b.r["func_pass"] = all(c["ok"] for k, c in checks.items() if not k.startswith("vce_"))
    for p in [os.path.join(b.out, verdict.RESULT_FILE)] + ([a.json] if a.json else []):
        verdict.write_json(p, b.r)
    fails = ["%s: %s" % (k, c["detail"]) for k, c in sorted(checks.items()) if not c["ok"]]
    print("%s %s %s %s" % (a.cell, a.corner, "PASS" if b.r["pass"] else "FAIL",
                           json.dumps(b.r["figures"], sort_keys=True)))
    for x in fails:
        print("  fail " + x)
    sys.exit(0 if b.r["pass"] else 1)


if __name__ == "__main__":
    main()
