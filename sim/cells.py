#!/usr/bin/env python3
"""The library's cells: each is a folder cells/<cell>/ whose recipe.py says what the cell is
(its pins, how it is laid out, its bench, its Liberty recipe, the kit cell beside it) and
draws its schematic. The engines (sim/, flow/, the Makefile) learn about a cell only here:
a new cell is a new folder. Standard library only.

A recipe is a Python module with these names (defaults in DEFAULTS):
  PINS        the schematic's pins, in order
  LAYOUT      "solved" (the generator solves it whole) or "composed" (a row of laid-out cells)
  ROLE        "" or one of: "bias" (the VBIAS reference the corner benches take their bias
              from), "filler" (the block's fillers)
  KIT_CMOS    the kit's CMOS cell of the same function, or None
  BENCH       dict(kind=..., ...): the bench (sim/bench_*.py) and its parameters
  LIBERTY     dict(kind=..., ...) or None: the Liberty recipe (sim/liberty.py)
  SWEEP       dict(schematic=True, rc=True): whether the bench sweeps the rate on that extraction
              (sim/run.py --extraction; the C-only netlists always)
  RC_SAMPLE   True: CI runs its RC benches at every corner, not only typ and slow
  REPORT      "slice" or "demux" or None: its part in reports/demux_report.md
  BASE        another cell whose recipe this one derives from (a preset): every name it
              does not set is the base's, the schematic included
  DRIVE       the drive strength: 1, or N for <base>_N (BASE set, named so): the base's circuit
              with every current N times at the same levels and swing (sim/circuits.py:
              npn13G2 Nx x N, resistors N times as wide); it inherits neither ROLE nor
              RC_SAMPLE, and its Verilog model is the base's, renamed (sim/schgen.py)
  schematic(s, cell)   draws the schematic on s (sim/schgen.py Sch)

  cells.py names [--layout L] [--role R] [--liberty] [--rc-sample] [--no-sweep LEVEL] [--bench KIND]
                 the cells, one line, sorted (for make)
  cells.py get CELL KEY   one recipe value (JSON)
  cells.py make           the Makefile's cell lists, as make variables (build/cells.mk)
"""
import argparse
import importlib.util
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
TOP = os.path.dirname(HERE)
CELLS_DIR = os.path.join(TOP, "cells")
if HERE not in sys.path:
    sys.path.insert(0, HERE)

DEFAULTS = dict(LAYOUT="solved", ROLE="", KIT_CMOS=None, BENCH=None, LIBERTY=None,
                SWEEP=dict(schematic=True, rc=True), RC_SAMPLE=False, REPORT=None, BASE=None,
                DRIVE=1)
# what a drive (DRIVE > 1) does not take from its base: a role belongs to one cell, and CI
# runs a drive's RC benches at the corners every cell gets (typ and slow)
NOT_INHERITED_BY_DRIVES = ("ROLE", "RC_SAMPLE")
KEYS = ("PINS", "schematic") + tuple(DEFAULTS)
_cache = {}


class RecipeError(Exception):
    pass


class Recipe:
    """One cell's recipe, with its base's names filled in."""

    def __init__(self, name, values, path):
        self.name, self.path = name, path
        self.__dict__.update(values)

    def get(self, key):
        return getattr(self, key)

    def folder(self):
        return os.path.join(CELLS_DIR, self.name)

    def deck(self):
        """The bench deck: cells/<cell>/tb_<cell>.sp, else the base's."""
        r = self
        while r is not None:
            p = os.path.join(CELLS_DIR, r.name, "tb_%s.sp" % r.name)
            if os.path.isfile(p):
                return p
            r = load(r.BASE) if r.BASE else None
        return None


def load(name):
    if name in _cache:
        return _cache[name]
    path = os.path.join(CELLS_DIR, name, "recipe.py")
    if not os.path.isfile(path):
        raise RecipeError("no recipe for %s (cells/%s/recipe.py)" % (name, name))
    spec = importlib.util.spec_from_file_location("recipe_" + name, path)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    except Exception as e:  # a broken recipe names itself
        raise RecipeError("cells/%s/recipe.py: %s: %s" % (name, type(e).__name__, e))
    own = {k: getattr(mod, k) for k in KEYS if hasattr(mod, k)}
    base = own.get("BASE")
    if base:
        values = {k: load(base).get(k) for k in KEYS}
        if own.get("DRIVE", 1) != 1:
            values.update({k: DEFAULTS[k] for k in NOT_INHERITED_BY_DRIVES})
        values.update(own)
    else:
        values = dict(DEFAULTS, **own)
    for k in ("PINS", "schematic", "BENCH"):
        if values.get(k) is None:
            raise RecipeError("cells/%s/recipe.py sets no %s" % (name, k))
    if isinstance(values["PINS"], str):
        values["PINS"] = values["PINS"].split()
    if not isinstance(values["DRIVE"], int) or values["DRIVE"] < 1:
        raise RecipeError("cells/%s/recipe.py: DRIVE %r is not a whole number >= 1" % (name, values["DRIVE"]))
    if values["DRIVE"] > 1:
        b = values["BASE"]
        if not b or load(b).DRIVE != 1 or name != drive_name(b, values["DRIVE"]):
            raise RecipeError("cells/%s/recipe.py: DRIVE %d wants BASE the drive-1 cell and the name <base>_%d"
                              % (name, values["DRIVE"], values["DRIVE"]))
    if values["LAYOUT"] not in ("solved", "composed"):
        raise RecipeError("cells/%s/recipe.py: LAYOUT %r is neither solved nor composed" % (name, values["LAYOUT"]))
    _cache[name] = Recipe(name, values, path)
    return _cache[name]


def drive_name(cell, drive):
    """The name of a cell's drive: the cell itself at 1, <cell>_<drive> beyond (ecl_msdff_2)."""
    return cell if drive == 1 else "%s_%d" % (cell, drive)


def names():
    """Every cell with a recipe, sorted."""
    return sorted(d for d in os.listdir(CELLS_DIR) if os.path.isfile(os.path.join(CELLS_DIR, d, "recipe.py")))


def recipes():
    return [load(n) for n in names()]


def with_role(role):
    """The one cell of a role (e.g. "bias"); a RecipeError if none or several."""
    found = [r.name for r in recipes() if r.ROLE == role]
    if len(found) != 1:
        raise RecipeError("%d cells have the role %r (%s): want one" % (len(found), role, ", ".join(found)))
    return found[0]


def select(layout=None, role=None, liberty=False, rc_sample=False, no_sweep=None, bench=None):
    out = []
    for r in recipes():
        if layout and r.LAYOUT != layout:
            continue
        if role is not None and r.ROLE != role:
            continue
        if liberty and not r.LIBERTY:
            continue
        if rc_sample and not r.RC_SAMPLE:
            continue
        if no_sweep and r.SWEEP.get(no_sweep, True):
            continue
        if bench and r.BENCH["kind"] != bench:
            continue
        out.append(r.name)
    return out


def children(cell):
    """The library cells a composed cell instantiates, from its committed schematic (which
    tests/sim/t_schematics.sh holds equal to its recipe), sorted."""
    import re
    sch = os.path.join(CELLS_DIR, cell, "%s.sch" % cell)
    if not os.path.isfile(sch):
        raise RecipeError("%s: no schematic %s (python3 sim/schgen.py %s)" % (cell, sch, cell))
    found = re.findall(r"^C \{([a-z0-9_]+)/\1\.sym\}", open(sch).read(), re.M)
    return sorted(set(c for c in found if os.path.isfile(os.path.join(CELLS_DIR, c, "recipe.py"))))


def cell_targets(cell):
    """The rows of cells/<cell>/targets.json (none when it has no such file)."""
    p = os.path.join(CELLS_DIR, cell, "targets.json")
    if not os.path.isfile(p):
        return []
    try:
        return json.load(open(p))["targets"]
    except (ValueError, KeyError) as e:
        raise RecipeError("%s: %s" % (p, e))


def make_vars():
    """The lists the Makefile and its parts use, one make variable each (read once: every
    $(shell) of its own would cost the make of each test seconds)."""
    import liberty  # noqa: E402  (the Liberty files' names, per corner)
    bias = with_role("bias")
    v = [("ALL_CELLS", names()), ("SLICE_CELLS", select(layout="solved")),
         ("COMPOSED_CELLS", select(layout="composed")), ("BIAS_CELL", [bias]),
         ("LIB_CELLS", select(liberty=True)), ("RC_SAMPLE_CELLS", select(rc_sample=True)),
         ("FILLER_CELLS", select(role="filler")),
         ("LIB_STEMS", [liberty.lib_stem(k) for k in liberty.LIB_CORNERS])]
    # the cells whose own targets state a figure of their power straps (flow/rc_straps.py)
    v += [("STRAPS_CELLS", [c for c in names() if any(t.get("measure", {}).get("kind") == "straps"
                                                      for t in cell_targets(c))])]
    # a composed cell waits for its own slices only (not for every slice of the library)
    v += [("CHILDREN_" + c, children(c)) for c in select(layout="composed")]
    return "# written by sim/cells.py make from cells/*/recipe.py\n" + \
        "".join("%s := %s\n" % (k, " ".join(x)) for k, x in v)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    n = sub.add_parser("names")
    n.add_argument("--layout")
    n.add_argument("--role")
    n.add_argument("--liberty", action="store_true")
    n.add_argument("--rc-sample", action="store_true")
    n.add_argument("--no-sweep")
    n.add_argument("--bench")
    g = sub.add_parser("get")
    g.add_argument("cell")
    g.add_argument("key")
    sub.add_parser("make")
    a = ap.parse_args()
    try:
        if a.cmd == "make":
            print(make_vars())
        elif a.cmd == "names":
            print(" ".join(select(a.layout, a.role, a.liberty, a.rc_sample, a.no_sweep, a.bench)))
        else:
            print(json.dumps(load(a.cell).get(a.key)))
    except RecipeError as e:
        print("cells: %s" % e, file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    # run as the module the engines import, so that there is one RecipeError and one cache
    import cells
    cells.main()
