"""Small layouts whose currents follow in closed form from their geometry (symmetry, a uniform
conductor), for the electromigration check's tests
(flow/em_check.py): each writes a GDS of one cell (the kit's layers, from its layer map), the
ports file the check reads (flow/em_ports.py's format: an injection box and its current in
each state), and nothing else. Run under .venv-pex/bin/python (klayout.db)."""
import json
import os
import subprocess
import sys

import klayout.db as kdb

TOP = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.append(os.path.join(TOP, "flow", "klayout"))   # last: its array.py is no standard module
import wiring  # noqa: E402

DRAWN, TEXT = wiring.kit_layers()
DBU = 0.001
VPY = os.path.join(TOP, ".venv-pex", "bin", "python")
RULES = os.path.join(TOP, "build", "rules.json")   # the kit's rules and resistances, as the build read them
# the cell's outline (prBoundary, from the kit's layer properties): it only sets the cell's box
BOUNDARY = wiring.drawing_layers(["prBoundary"])["prBoundary"]


class Cell:
    def __init__(self, name, box_um):
        self.ly = kdb.Layout()
        self.ly.dbu = DBU
        self.cell = self.ly.create_cell(name)
        self.name = name
        self.ports = []
        # the cell's extent: a rail reaches both side edges of this box, a pin wire need not
        self.cell.shapes(self.ly.layer(*BOUNDARY)).insert(kdb.DBox(*box_um))

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.ly.layer(*DRAWN[layer])).insert(kdb.DBox(x0, y0, x1, y1))

    def cuts(self, via, xs, ys, size):
        for x in xs:
            for y in ys:
                self.rect(via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, name, metal, x, y):
        self.cell.shapes(self.ly.layer(*TEXT[metal])).insert(kdb.DText(name, kdb.DTrans(kdb.DVector(x, y))))

    def port(self, pid, metal, box, currents_A):
        self.ports.append({"id": pid, "layer": metal, "boxes": [list(box)], "current_A": list(currents_A),
                           "device": pid, "class": "synthetic", "terminals": ["A"]})

    def write(self, folder, states=None, contacts=(), devices=()):
        os.makedirs(folder, exist_ok=True)
        gds = os.path.join(folder, self.name + ".gds")
        self.ly.write(gds)
        n = len(self.ports[0]["current_A"]) if self.ports else 1
        ports = {"cell": self.name, "states": states or ["s%d" % k for k in range(n)], "corners": ["synthetic"],
                 "ports": self.ports, "contacts": list(contacts), "devices": list(devices)}
        pj = os.path.join(folder, self.name + ".ports.json")
        with open(pj, "w") as f:
            json.dump(ports, f, indent=1)
        return gds, pj


def limits(folder):
    """build/em_limits.json of the kit, made afresh into the folder (flow/em_limits.py)."""
    out = os.path.join(folder, "em_limits.json")
    subprocess.run([sys.executable, os.path.join(TOP, "flow", "em_limits.py"), out], check=True)
    return out


_CHECK = None


def em_check():
    """flow/em_check.py as a module, loaded once (a process per case spent most of the test's
    time starting Python, klayout and scipy)."""
    global _CHECK
    if _CHECK is None:
        import importlib.util
        spec = importlib.util.spec_from_file_location("em_check", os.path.join(TOP, "flow", "em_check.py"))
        _CHECK = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(_CHECK)
    return _CHECK


def run_check(gds, cell, ports, lim, out):
    """(exit code, stderr, the check's JSON or None): the check's own entry, check(), in this
    process, its exit code from its sys.exit and its words from stderr."""
    import argparse, contextlib, io
    err, code = io.StringIO(), 0
    args = argparse.Namespace(gds=gds, cell=cell, ports=ports, limits=lim, rules=RULES, out=out, md=None)
    with contextlib.redirect_stderr(err), contextlib.redirect_stdout(io.StringIO()):
        try:
            em_check().check(args)
        except SystemExit as e:
            code = e.code if isinstance(e.code, int) else 1
    r = json.load(open(out)) if code == 0 and os.path.isfile(out) else None
    return code, err.getvalue().strip(), r
