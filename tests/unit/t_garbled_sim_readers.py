#!/usr/bin/env python3
"""The simulation side's readers on missing, empty, cut-short and garbled input (no build
needed but the committed Liberty): sim/bench_core.py read_wrdata (the wave every bench and
the Liberty's characterisation read), sim/liberty.py lib_table (the table the re-simulation
of an arc holds the Liberty against) and `liberty.py write` (the characterisation results
and the cells' LEF it writes a Liberty from). Each stops with exit 2 and one line naming its
input, never reads a shorter wave or a failed arc, and writes nothing; the same readers
read the good input."""
import json
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, TOP, work_dir  # noqa: E402

WORK = work_dir(__file__)
check = Checks()
SIM = os.path.join(TOP, "sim")


def py(code, *args):
    """Run code with sim/ on the path: (exit code, stderr lines, stdout)."""
    r = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, %r)\n" % SIM + code] + list(args),
                       capture_output=True, text=True)
    return r.returncode, [x for x in r.stderr.splitlines() if x.strip()], r.stdout


def stops(what, got, word):
    rc, err, _ = got
    check.ok(f"{what}: exit 2, one line naming it", rc == 2 and len(err) == 1 and word in err[0],
             f"exit {rc}: {' | '.join(err)[:200]}")


# --- read_wrdata ----------------------------------------------------------------------------
WAVE = "time v(q) v(qn)\n0 0 -0.4\n1e-12 -0.1 -0.3\n2e-12 -0.4 0\n"
READ = "from bench_core import read_wrdata; w = read_wrdata(sys.argv[1]); print(len(w['time']))"


def wave(name, text):
    p = os.path.join(WORK, name + ".txt")
    if text is not None:
        open(p, "w").write(text)
    return p


rc, err, out = py(READ, wave("good", WAVE))
check.ok("read_wrdata reads a whole wave", rc == 0 and out.strip() == "3", f"exit {rc} {out.strip()} {err}")
for name, text, word in (("missing", None, "missing"), ("empty", "", "empty"),
                         ("header_only", "time v(q) v(qn)\n", "header_only"),
                         ("cut_row", WAVE + "3e-12 -0.4\n", "cut_row.txt:5"),
                         ("not_a_number", WAVE.replace("-0.1", "-0.1x"), "not_a_number.txt:3")):
    stops(f"read_wrdata on a {name.replace('_', ' ')} wave", py(READ, wave(name, text)), word)

# --- lib_table -------------------------------------------------------------------------------
LIB = next(os.path.join(TOP, "lib", f) for f in sorted(os.listdir(os.path.join(TOP, "lib")))
           if f.endswith(".lib") and "_typ_" in f)
TEXT = open(LIB).read()
CELL = "ecl_dlatch_lo"
TABLE = ("from liberty import lib_table; i1, i2, rows = lib_table(sys.argv[1], %r, 'Q', 'CK', 'cell_rise'); "
         "print(len(i1), len(i2), len(rows))" % CELL)
rc, err, out = py(TABLE, LIB)
check.ok(f"lib_table reads {CELL}'s CK->Q cell_rise from the committed typ Liberty", rc == 0 and out.split()[0] != "0",
         f"exit {rc} {out.strip()} {err}")


def lib(name, text):
    p = os.path.join(WORK, name + ".lib")
    if text is not None:
        open(p, "w").write(text)
    return p


cell_at = TEXT.index("cell (%s)" % CELL)
table_at = TEXT.index("cell_rise (", cell_at)
for name, text, word in (("missing", None, "missing"), ("empty", "", "empty"),
                         ("cut_in_half", TEXT[:len(TEXT) // 2], "cut_in_half"),
                         ("cut_before_last_brace", TEXT[:TEXT.rindex("}")], "cut_before_last_brace"),
                         ("without_the_cell", TEXT.replace("cell (%s)" % CELL, "cell (%s_renamed)" % CELL), "without_the_cell"),
                         ("number_garbled", TEXT[:table_at] + TEXT[table_at:].replace("values (\"", "values (\"x", 1), "number_garbled")):
    stops(f"lib_table on a Liberty {name.replace('_', ' ')}", py(TABLE, lib(name, text)), word)

# --- liberty.py write --------------------------------------------------------------------------
jd = os.path.join(WORK, "json")
os.makedirs(jd)
WRITE = "import liberty; sys.argv = ['liberty.py'] + sys.argv[1:]; liberty.main()"


def write(name, raw, lef_dir):
    open(os.path.join(jd, "%s_typ.json" % CELL), "w").write(raw)
    out = os.path.join(WORK, name + ".lib")
    got = py(WRITE, "write", "--corner", "typ", "--cells", CELL, "--json-dir", jd, "--lef-dir", lef_dir, "--out", out)
    check.ok(f"liberty.py write on {name.replace('_', ' ')}: nothing written", not os.path.exists(out) and not os.path.exists(out + ".tmp"))
    return got


GOODJ = json.dumps({"cell": CELL, "corner": "typ"})
lefd = os.path.join(WORK, "lef")
os.makedirs(os.path.join(lefd, CELL))
stops("liberty.py write on an empty characterisation result", write("empty_json", "", lefd), "%s_typ.json" % CELL)
stops("liberty.py write on a cut-short characterisation result", write("cut_json", GOODJ[:20], lefd), "%s_typ.json" % CELL)
stops("liberty.py write on a result without its grid", write("keys_missing", GOODJ, lefd), "lacks or garbles")
check.done()
