#!/usr/bin/env python3
"""One bad item among good ones over the Liberty's corners (docs/specification.md, Checks: one bad item among good ones), no build,
no characterisation:
- sim/liberty.py library_text (`liberty.py write`), per corner typ, fast and slow, over the
  cells' characterisation results: one cell among several characterised on another grid (one
  load off), at another temperature (0.1 C off), another VEE (0.1 mV off), with VBIAS from the
  other source than its corner's, or on its C-only netlist (not RC-extracted) stops the write
  (exit 2) naming that cell and the corner; the VBIAS spread over the cells (<= VBIAS_TOL) with
  one cell just past it high, or another just past it low, stops it naming the corner and the
  bad value; at the spread itself (one cell VBIAS_TOL above the others) it writes. The
  per-cell group writer (cell_text, lef_area) is stood in for: what is judged here is the
  corner's header checks, which run before it.
- tests/views/t_liberty.sh's drive check (read from that file and run as it is written there,
  as tests/unit/t_limits_flow.py does), over the committed lib/*.lib (typ, fast, slow): every
  arc of a drive N grows with load by less than its base's. In a copy of the three, one drive's
  one arc in one corner (each corner in turn, a different drive and arc each) given its base's
  middle row, so that it grows exactly as much (the limit, strict), fails naming that file,
  cell and arc alone; the same row with its last load 0.01 ps lower passes. The committed
  files pass."""
import io
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, TOP, work_dir  # noqa: E402
sys.path.insert(0, os.path.join(TOP, "sim"))
import levels as L  # noqa: E402
import liberty  # noqa: E402

WORK = work_dir(__file__)
check = Checks()
CELLS = ["ecl_dlatch_lo", "ecl_msdff", "ecl_div2", "ecl_outbuf"]

# --- library_text's per-corner checks
liberty.cell_text = lambda r, area: ["  cell (%s) {" % r["cell"], "  }"]
liberty.lef_area = lambda lef_dir, cell: 10.0


def results(corner, vbias=None, **bad):
    """The cells' characterisation results as `liberty.py char` writes them (the fields the
    header reads): all on the corner's grid, temperature and VEE; vbias {cell: V}; bad
    {field: (cell, value)}."""
    hbt, res, temp, vee, from_ref = liberty.corner_of(corner)
    out = []
    for c in CELLS:
        r = {"cell": c, "netlist": "build/rc/%s/%s.rc.spice" % (c, c),
             "slews_ps": list(liberty.SLEWS_PS), "loads_ff": list(liberty.LOADS_FF), "temperature_C": temp,
             "vee_V": vee, "ports": ["D", "DN", "GND", "VEE", "VBIAS"], "vbias_V": (vbias or {}).get(c, -1.570),
             "vbias_from_biasref": from_ref}
        for field, (cell, value) in bad.items():
            if cell == c:
                r[field] = value
        out.append(r)
    return out


def write(corner, rs):
    err, stderr = None, sys.stderr
    sys.stderr = io.StringIO()
    try:
        text = liberty.library_text(corner, rs, "no_lef_dir")
        code = 0
    except SystemExit as e:
        code, text = e.code, None
    finally:
        err, sys.stderr = sys.stderr.getvalue().strip(), stderr
    return code, text, err


for corner in liberty.LIB_CORNERS:
    hbt, res, temp, vee, from_ref = liberty.corner_of(corner)
    code, text, err = write(corner, results(corner))
    check.ok("%s: all cells on the corner: written, every cell in it" % corner,
             code == 0 and all("cell (%s)" % c in text for c in CELLS), err)
    loads = list(liberty.LOADS_FF)
    loads[-1] += 0.1
    for i, (what, field, value) in enumerate((("one load 0.1 fF off the grid", "loads_ff", loads),
                                             ("0.1 C off", "temperature_C", temp + 0.1),
                                             ("VEE 0.1 mV off", "vee_V", round(vee - 0.0001, 4)))):
        bad = CELLS[i % len(CELLS) + 1 if i < 3 else 0]
        code, text, err = write(corner, results(corner, **{field: (bad, value)}))
        check.ok("%s: %s characterised %s among cells on it: stops naming %s %s" % (corner, bad, what, bad, corner),
                 code == 2 and err.startswith("liberty: %s %s: characterised on another grid" % (bad, corner)), err)
    # the VBIAS spread: <= VBIAS_TOL over the cells
    base = -1.570
    at = base + L.VBIAS_TOL   # the spread at the limit as the float reads it, not a rounding past it
    while at - base > L.VBIAS_TOL:
        at = math.nextafter(at, -math.inf)
    for what, vb, want in (("one cell VBIAS_TOL above the others", {CELLS[1]: at}, True),
                           ("one cell 1 mV past it, high", {CELLS[1]: round(base + L.VBIAS_TOL + 0.001, 4)}, False),
                           ("one cell 1 mV past it, low", {CELLS[2]: round(base - L.VBIAS_TOL - 0.001, 4)}, False)):
        code, text, err = write(corner, results(corner, vbias=vb))
        bad = list(vb.values())[0]
        if want:
            check.ok("%s: VBIAS %s: written" % (corner, what), code == 0, err)
        else:
            check.ok("%s: VBIAS %s: stops naming the corner and %s V" % (corner, what, bad),
                     code == 2 and err.startswith("liberty: %s: VBIAS over the cells" % corner) and repr(bad) in err, err)

    # one cell whose VBIAS came from the other source (an ideal VBIAS where the corner takes the
    # bias reference's, or the reverse) stops the write, naming it
    rs = results(corner, vbias={CELLS[1]: -1.0}, vbias_from_biasref=(CELLS[1], not from_ref))
    code, text, err = write(corner, rs)
    check.ok("%s: %s with VBIAS from the other source (-1.0 V among -1.57 V): stops naming it" % (corner, CELLS[1]),
             code == 2 and err.startswith("liberty: %s %s: VBIAS from" % (CELLS[1], corner)), err or "written")
    # one cell characterised on its C-only netlist among RC-extracted ones stops the write, naming it
    bad = CELLS[(liberty.LIB_CORNERS.index(corner) + 2) % len(CELLS)]
    code, text, err = write(corner, results(corner, netlist=(bad, "build/pex/%s/%s.pex.spice" % (bad, bad))))
    check.ok("%s: %s characterised on its C-only netlist among RC ones: stops naming it" % (corner, bad),
             code == 2 and err.startswith("liberty: %s %s: characterised on build/pex/" % (bad, corner)), err or "written")

# --- t_liberty.sh's drive check over the three corners
sh = os.path.join(TOP, "tests", "views", "t_liberty.sh")
found = re.findall(r"""^cat > "\$WORK/drives.py" <<'PY'\n(.*?)^PY$""", open(sh).read(), re.M | re.S)
if len(found) != 1:
    raise SystemExit("FAIL: %s: %d drive checks found, want 1" % (sh, len(found)))
drives = os.path.join(WORK, "drives.py")
open(drives, "w").write(found[0])
stems = liberty.lib_stem  # the committed files, one per corner
LIBS = {k: os.path.join(TOP, "lib", stems(k) + ".lib") for k in liberty.LIB_CORNERS}


def run_drives(libs):
    p = subprocess.run([sys.executable, drives, TOP] + [libs[k] for k in liberty.LIB_CORNERS], capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def table_span(text, cell, pin, rel, group):
    """(start, end) of the values of one table, found as liberty.lib_table finds it."""
    c = text.index("cell (%s)" % cell)
    p = text.index("pin (%s)" % pin, c)
    g = text.index(group + " (", text.index('related_pin : "%s"' % rel, p))
    return text.index("values (", g) + len("values ("), text.index(");", g)


def mid_row(text, cell, pin, rel, group):
    a, b = table_span(text, cell, pin, rel, group)
    return re.findall(r"-?\d+\.\d+", text[a:b].split("\\\n")[liberty.MID])


def with_row(path, out, cell, pin, rel, group, nums):
    """A copy of the Liberty at path in which the table's middle row (the one the check reads)
    holds nums."""
    text = open(path).read()
    a, b = table_span(text, cell, pin, rel, group)
    rows = text[a:b].split("\\\n")
    rows[liberty.MID] = re.sub(r'"[^"]*"', '"%s"' % ", ".join(nums), rows[liberty.MID])
    open(out, "w").write(text[:a] + "\\\n".join(rows) + text[b:])


rc, said = run_drives(LIBS)
check.ok("drives: the committed Liberty (typ, fast, slow) passes", rc == 0, said.strip().splitlines()[-1:])
for corner, cell, rel, group in (("typ", "ecl_dlatch_lo_2", "D", "cell_rise"), ("fast", "ecl_outbuf_2", "A", "cell_fall"),
                                 ("slow", "ecl_msdff_2", "CK", "cell_fall")):
    spec = liberty.CELLS[cell]
    base = [r.BASE for r in liberty.cells.recipes() if r.name == cell][0]
    pin = spec["out"][0]
    i1, i2, rows = liberty.lib_table(LIBS[corner], base, pin, rel, group)
    g0 = rows[liberty.MID][-1] - rows[liberty.MID][0]
    # the base's own row: the same growth to the last bit (the limit); its last load 0.01 ps less
    brow = mid_row(open(LIBS[corner]).read(), base, pin, rel, group)
    for nums, want in ((brow, False), (brow[:-1] + ["%.2f" % (float(brow[-1]) - 0.01)], True)):
        d = os.path.join(WORK, "%s_%s_%s" % (corner, cell, want))
        os.makedirs(d)
        libs = {k: os.path.join(d, os.path.basename(v)) for k, v in LIBS.items()}
        for k in LIBS:
            if k != corner:
                shutil.copy(LIBS[k], libs[k])
        with_row(LIBS[corner], libs[corner], cell, pin, rel, group, nums)
        g = liberty.lib_table(libs[corner], cell, pin, rel, group)[2][liberty.MID]
        tag = "drives: %s %s %s->%s %s grows %.2f ps, its base %s %.2f ps" % (corner, cell, rel, pin, group,
                                                                          g[-1] - g[0], base, g0)
        rc, said = run_drives(libs)
        fails = [l for l in said.splitlines() if l.startswith("FAIL ")]
        if want:
            check.ok(tag + ": passes", rc == 0, said.strip().splitlines()[-1:])
        else:
            check.ok(tag + ": fails naming that file, cell and arc alone",
                     rc == 1 and len(fails) == 1 and fails[0].startswith("FAIL %s %s %s->%s %s:" % (
                         os.path.basename(libs[corner]), cell, rel, pin, group)), fails)
check.done()
