#!/usr/bin/env python3
"""The list of figures not yet met: every target the library states (tech/targets.json and
each cell's cells/<cell>/targets.json) beside the value the build measured, and whether it
is met.

usage: figures.py table   [--build B] [--md F] [--json F]   write the table (build/figures/)
       figures.py unmet   [--build B]                       print the rows not met (CI's last words)
       figures.py release [--build B]                       exit 1 naming every row not met
       figures.py compare [--build B] --committed F         the committed table equals the
                                                            regenerated one (volatile values and
                                                            their verdicts aside)
       figures.py targets                                   every target, library and cells, as one list
       figures.py show    [--build B] [--source S ...]      every row (or those whose source is section S of
                                                            docs/specification.md), one line each: figure,
                                                            target, measured, met
The library's own list is held against docs/specification.md (--spec): every row cites a
section of it, and that section's table states the row's id with the same target. Beside the
targets files, the list holds a row for each cell, view, damage class and corner/extraction
pair the specification promises (met when built), each check without a damaged case
(--undamaged, tests/undamaged.json) and each listed failing test case (--misses,
tests/misses.json; the test run's records in --miss-dir, BUILD/tests/misses).
A measurement that does not exist yet (a cell not built, an extraction not written) is a row
not met, never a skipped one. Measurements are read from the build, never typed here.
"""
import argparse
import functools
import json
import os
import re
import subprocess
import sys

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(TOP, "sim"))
import levels as L  # noqa: E402
import verdict  # noqa: E402  (a bench's result held against its exit code)
sys.path.insert(0, os.path.join(TOP, "flow"))
import spec  # noqa: E402  (docs/specification.md's tables)


def die(msg, code=2):
    sys.stderr.write(f"figures: {msg}\n")
    sys.exit(code)


DEFAULT_TARGETS = os.path.join(TOP, "tech", "targets.json")
SPEC = os.path.join(TOP, "docs", "specification.md")
SOURCE = re.compile(r"docs/specification\.md \((.+)\)")
# rows that state no figure of their own (their section says what they are): a check without
# a damaged case, a finding in a file the project does not write
UNSTATED = ("undamaged", "finding")
UNDAMAGED = os.path.join(TOP, "tests", "undamaged.json")
MISSES = os.path.join(TOP, "tests", "misses.json")
MISS_DIR = None   # where the test run records its listed misses (build/tests/misses unless --miss-dir)
# rows made from the specification's own tables (Cells, Views, Damage classes, Corners and
# extraction) and from the listed failing test cases: each is built (met) or not
PROMISED = ("cell", "view", "damage", "corner", "miss")
PROMISE_TARGET = {"cell": "laid out, DRC and LVS clean", "view": "written for every cell it covers",
                  "damage": "caught on every cell, or n/a with a reason", "corner": "every cell's bench passes",
                  "miss": "the case passes"}


def load_targets(path, spec=SPEC, undamaged=UNDAMAGED, misses=MISSES):
    """The library's targets (tech/targets.json) and every cell's own (cells/<cell>/targets.json,
    each row measuring that cell), in that order; another path is read as the whole list (as
    `figures.py targets` prints it)."""
    files = [(path, None)]
    if os.path.abspath(path) == DEFAULT_TARGETS:
        files += [(os.path.join(TOP, "cells", c, "targets.json"), c) for c in sorted(os.listdir(
            os.path.join(TOP, "cells"))) if os.path.isfile(os.path.join(TOP, "cells", c, "targets.json"))]
    t = []
    for f, cell in files:
        try:
            rows = json.load(open(f))["targets"]
        except (OSError, ValueError, KeyError) as e:
            die(f"cannot read the targets {f}: {e}")
        for i, r in enumerate(rows if isinstance(rows, list) else [rows]):
            why = row_problem(r)
            if why:
                die(f"cannot read the targets {f}: row {i + 1} ({r.get('id', '?') if isinstance(r, dict) else r!r}) {why}")
            if cell:
                r["measure"]["cell"] = cell
        t += rows
    if os.path.abspath(path) == DEFAULT_TARGETS:
        t += undamaged_rows(undamaged) + promised_rows(spec) + em_rows(spec) + miss_rows(misses)
    ids = [r["id"] for r in t]
    if len(set(ids)) != len(ids):
        die("duplicate target ids: %s" % ", ".join(sorted({i for i in ids if ids.count(i) > 1})))
    return t


def row_problem(r):
    """Why a row of a targets file cannot be judged (a key missing or of the wrong kind), or None."""
    if not isinstance(r, dict):
        return "is not an object"
    for k in ("id", "what", "unit", "op", "source"):
        if not isinstance(r.get(k), str):
            return f"has no {k}"
    if not isinstance(r.get("measure"), dict) or not isinstance(r["measure"].get("kind"), str):
        return "has no measure kind"
    if r["op"] not in (">=", "<=", "within"):
        return f"has the unknown op {r['op']!r}"
    if ("target" in r) == ("limit" in r):
        return "states neither or both of target and limit"
    return None


def undamaged_rows(path):
    """tests/undamaged.json: every check the tests run that no test yet feeds a damaged input,
    as a row of the list (never met while it is listed)."""
    try:
        checks = json.load(open(path))["checks"]
        return [{"id": "undamaged-" + c["id"], "what": f"a check with no damaged case yet: {c['where']}",
                 "op": "<=", "target": 0, "unit": "checks without a damaged case",
                 "measure": {"kind": "undamaged", "missing": c["missing"]}, "source": "docs/specification.md (Checks)"}
                for c in checks]
    except (OSError, ValueError, KeyError, TypeError) as e:
        die(f"cannot read {path}: {type(e).__name__} {e}")


def promised_rows(spec_path):
    """The cells, views, damage classes and corner/extraction pairs docs/specification.md
    promises, one row each: met when built (measure), never skipped."""
    try:
        sp = spec.tables(spec_path)
        cells = spec.table(sp, "Cells", "cell")
        views = spec.table(sp, "Views", "view")
        damages = spec.table(sp, "Damage classes", "class")
        corners = spec.table(sp, "Corners and extraction", "corner")
    except spec.SpecError as e:
        die(str(e))
    src = "docs/specification.md (%s)"
    out = [{"id": f"cell-{c}", "what": f"cell {c}: {r['what']}", "measure": {"kind": "cell", "cell": c},
            "source": src % "Cells"} for c, r in cells.items()]
    out += [{"id": f"view-{v}", "what": f"view {v}: {r['what']}", "measure": {"kind": "view", "view": v},
             "source": src % "Views"} for v, r in views.items()]
    out += [{"id": f"damage-{k}", "what": f"damage class {k}, {r['damage']}, on every cell",
             "measure": {"kind": "damage", "cls": k}, "source": src % "Damage classes"} for k, r in damages.items()]
    for k, r in corners.items():
        for col, ext in (("schematic", "schematic"), ("C only", "c"), ("RC", "rc")):
            if r.get(col, "-") != "-":
                out.append({"id": f"corner-{k}-{ext}", "what": f"every cell's bench at {k} on the {col} netlists"
                            + (" (CI: the sample cells)" if r[col] == "sample in CI" else ""),
                            "measure": {"kind": "corner", "corner": k, "extraction": ext}, "source": src % "Corners and extraction"})
    for r in out:
        r.update(op="<=", target=0, unit="missing")
    return out


# every promised cell's worst electromigration ratio (docs/specification.md, Electromigration:
# one row "em-<cell>" states the target of them all)
EM_ROW = "em-<cell>"


def em_rows(spec_path):
    """A row per cell docs/specification.md promises (Cells): its worst ratio of DC current to
    the kit's limit over its wiring, rails and devices (flow/em_check.py, make em)."""
    try:
        cells = spec.table(spec.tables(spec_path), "Cells", "cell")
    except spec.SpecError as e:
        die(str(e))
    return [{"id": f"em-{c}", "what": f"{c}: worst electromigration ratio, wiring, rails and devices, typ and slow",
             "op": "<=", "target": 1.0, "unit": "ratio", "measure": {"kind": "em", "cell": c},
             "source": "docs/specification.md (Electromigration)"} for c in cells]


def em_ratio(build, cell):
    """(worst ratio, where) of a cell's electromigration check (build/em/<cell>/em.json)."""
    import em_table
    if cell not in layout_cells():
        return None, f"not measured ({cell} not built)"
    r, why = em_table.read(build, cell)
    if why:
        return None, f"not measured ({why})"
    parts = [em_table.describe(r["worst"])]
    for k, label in (("worst_wiring", "own wiring"), ("worst_rail", "rails"), ("worst_device", "devices")):
        if r.get(k):
            parts.append(f"{label} {r[k]['ratio']:.3f}")
    return r["ratio"], "; ".join(parts)


def miss_rows(path):
    """tests/misses.json: every test case that fails and is listed, a row never met."""
    try:
        ms = json.load(open(path))["misses"]
        out = [{"id": "miss-" + m["id"], "what": f"a failing test case, listed: {m['test']}: {m['case']}",
                "op": "<=", "target": 0, "unit": "missing", "measure": {"kind": "miss", "miss": m["id"], "why": m["why"]},
                "source": "docs/specification.md (Checks)",
                # what it says is the test run's (recorded, or not run yet); never met either way
                "volatile": True} for m in ms]
    except (OSError, ValueError, KeyError, TypeError) as e:
        die(f"cannot read {path}: {e}")
    return out


def section_of(source):
    """The section of docs/specification.md a row's source names, or None."""
    m = SOURCE.fullmatch(source)
    return m.group(1) if m else None


def spec_tables(path):
    """docs/specification.md: {section title: {row id: target as the list prints it}}."""
    try:
        text = open(path).read()
    except OSError as e:
        die(f"cannot read the specification {path}: {e}")
    out, sec = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            sec = line[3:].strip()
            out[sec] = {}
        elif sec and line.startswith("| ") and not line.startswith("| id |"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cells) >= 3:
                out[sec][cells[0]] = cells[1]
    return out


def check_sources(targets, spec_path):
    """Every row cites a section of the specification, and that section states the row's id
    with the same target; a row the specification does not state is refused."""
    spec = spec_tables(spec_path)
    bad = []
    for t in targets:
        sec = section_of(t["source"])
        if sec not in spec:
            bad.append(f"{t['id']}: its source {t['source']!r} is no section of {os.path.basename(spec_path)}")
        elif t["measure"]["kind"] not in UNSTATED + PROMISED and spec[sec].get(stated_id(t)) != fmt_target(t):
            bad.append(f"{t['id']}: section {sec} states {spec[sec].get(stated_id(t))!r}, the row {fmt_target(t)!r}")
    if bad:
        die("the targets do not follow the specification: " + "; ".join(bad))


def stated_id(row):
    """The id the specification states a row's target under (one row for every cell's em-<cell>)."""
    return EM_ROW if row["measure"]["kind"] == "em" else row["id"]


def limit_of(row):
    """The target: a number, a [lo, hi] window, or a constant of sim/levels.py ('NAME.key')."""
    if "target" in row:
        return row["target"]
    name, _, key = row["limit"].partition(".")
    if not hasattr(L, name):
        die(f"target {row['id']}: sim/levels.py has no {name}")
    v = getattr(L, name)
    return v[key] if key else v


def bench_figures(build, m):
    run = os.path.join(build, m["dir"], f"{m['cell']}_{m['corner']}")
    r, why = verdict.read_bench(run, m["cell"], m["corner"])
    if why and not r["checks"]:
        return None, f"not measured ({os.path.relpath(run, build)}: {why})"
    if why:
        return None, f"bench FAILED ({why})"
    if not r["pass"]:
        bad = sorted(k for k, v in r["checks"].items() if not v["ok"])
        f = r.get("figures", {})
        seen = ", ".join(f"{k} {f[k]}" for k in (m.get("key"),) if k in f)
        return None, f"bench FAILED ({', '.join(bad)})" + (f"; measured {seen}" if seen else "")
    return r.get("figures", {}), None


GEN = re.compile(r"(\d+) sites x (\d+) tracks \(([\d.]+) x ([\d.]+) um\), (\d+) devices, solved in ([\d.]+) s")


def gen_line(build, cell):
    p = os.path.join(build, "cells", cell, "gen.txt")
    m = GEN.search(open(p).read()) if os.path.exists(p) else None
    return m


@functools.lru_cache(maxsize=None)
def _make_words(target):
    # each make run parses the whole Makefile: a list is asked once per run of this script
    return tuple(subprocess.run(["make", "-s", "--no-print-directory", "-C", TOP, target],
                                capture_output=True, text=True).stdout.split())


def make_list(target):
    return list(_make_words(target))


# --- what the specification promises, built or not -------------------------------------------

def make_var(name):
    return make_list(f"print-{name}")


def missing(items, why):
    """(count of items not built, note naming the first few): 0 and '' when all are built."""
    if not items:
        return 0, ""
    return len(items), why + ": " + ", ".join(items[:6]) + (f" and {len(items) - 6} more" if len(items) > 6 else "")


def cell_built(build, cell):
    if cell not in make_list("list-cells"):
        return None, f"not built: no cells/{cell}/ in the library"
    d = os.path.join(build, "cells", cell)
    drc, drc_why = verdict.read_drc(os.path.join(d, "drc.json"), cell)
    lvs, lvs_why = verdict.read_lvs(os.path.join(d, "lvs.json"), cell)
    faults = ([] if gen_line(build, cell) else ["not laid out"]) + \
        ([drc_why] if drc_why else [f"{drc['errors']} DRC errors"] if drc["errors"] else []) + \
        ([lvs_why] if lvs_why else [f"LVS {lvs['result']}"] if lvs["result"] != "PASS" else [])
    return len(faults), "; ".join(faults)


def text_of(path):
    try:
        return open(path).read()
    except OSError:
        return None


def lib_files(build):
    """{corner: the Liberty file's text or None} for sim/liberty.py's corners, by the make list."""
    out = {}
    for stem in make_var("LIB_STEMS"):
        out[stem.split("_")[2]] = (stem, text_of(os.path.join(build, "lib", stem + ".lib")))
    return out


def lib_cells(text):
    """{cell: its Liberty group's text} of a Liberty file."""
    out, name, buf, depth = {}, None, [], 0
    for line in text.splitlines():
        m = re.match(r"\s{2}cell \((\w+)\) \{", line)
        if m and name is None:
            name, buf, depth = m.group(1), [], 0
        if name is not None:
            buf.append(line)
            depth += line.count("{") - line.count("}")
            if depth == 0:
                out[name], name = "\n".join(buf), None
    return out


def lib_whole(text):
    """A Liberty file read whole: its braces balance and it ends closing its library group
    (a file cut short between two cell groups still holds the cells before the cut)."""
    return text.count("{") == text.count("}") and text.rstrip().endswith("}")


def view_files(build, path_of, cells):
    return missing([c for c in cells if not os.path.isfile(path_of(c)) or os.path.getsize(path_of(c)) == 0],
                   "not written for")


def view_in(build, path, pattern, cells):
    text = text_of(os.path.join(build, path))
    if text is None:
        return None, f"no {path}"
    return missing([c for c in cells if not re.search(pattern % re.escape(c), text, re.M)], f"not in {path}")


def view_liberty(build, corner):
    libs = lib_files(build)
    if corner not in libs:
        return None, f"no Liberty corner {corner} in sim/liberty.py"
    stem, text = libs[corner]
    if text is None:
        return None, f"no lib/{stem}.lib"
    if not lib_whole(text):
        return None, f"lib/{stem}.lib is cut short or garbled (its braces do not close the library)"
    have = lib_cells(text)
    return missing([c for c in make_var("LIB_CELLS") if c not in have], f"not in {stem}.lib")


def view_liberty_rc(build):
    """Every Liberty characterised on the RC-extracted netlists (each cell's record names its netlist)."""
    bad = []
    for corner in lib_files(build):
        for c in make_var("LIB_CELLS"):
            r, why = verdict.read_json(os.path.join(build, "lib", "json", f"{c}_{corner}.json"))
            if why or not isinstance(r, dict) or not str(r.get("netlist", "")).endswith(".rc.spice"):
                bad.append(f"{c} {corner}" + (f" ({why})" if why else f" on {os.path.basename(str(r.get('netlist')))}"))
    return missing(bad, "not on an RC netlist")


def view_liberty_groups(build, test, what):
    """Every cell group of every Liberty for which test(cell text) holds."""
    bad = []
    for corner, (stem, text) in lib_files(build).items():
        if text is None or not lib_whole(text):
            bad.append(f"{stem}.lib " + ("missing" if text is None else "cut short or garbled"))
            continue
        bad += [f"{c} {corner}" for c, g in lib_cells(text).items() if not test(c, g)]
    return missing(bad, what)


def outputs_limited(cell, group):
    outs = len(re.findall(r"direction : output;", group))
    return outs == len(re.findall(r"max_capacitance :", group)) == len(re.findall(r"max_transition :", group))


def constraints_tabled(cell, group):
    return not re.search(r"timing_type : (setup|hold)_\w+;\s*\w+_constraint \(scalar\)", group)


def physical_in_liberty(build):
    """Every laid-out cell that is neither composed nor timed (its Liberty recipe physical, or
    none) is in every Liberty, with no timing group."""
    import liberty
    timed = {c for c in make_var("LIB_CELLS") if liberty.CELLS.get(c, {}).get("kind") != "physical"}
    phys = sorted(set(make_list("list-cells")) - timed - set(make_list("list-composed")))
    bad = []
    for corner, (stem, text) in lib_files(build).items():
        have = lib_cells(text) if text and lib_whole(text) else {}
        bad += [f"{c} {corner}" + (" (with a timing group)" if c in have else "") for c in phys
                if c not in have or "timing ()" in have[c]]
    return missing(bad, "not in the Liberty")


def layout_cells():
    return make_list("list-cells")


VIEWS = {
    "gds": lambda b: view_files(b, lambda c: os.path.join(b, "cells", c, c + ".gds"), layout_cells()),
    "lef": lambda b: view_in(b, "lib/urchin_slices.lef", r"^MACRO %s$", layout_cells()),
    "png": lambda b: view_files(b, lambda c: os.path.join(b, "docs", "cells", "img", c + ".png"), layout_cells()),
    "datasheet": lambda b: view_files(b, lambda c: os.path.join(b, "docs", "cells", c + ".md"), layout_cells()),
    "verilog": lambda b: view_in(b, "lib/urchin_slices.v", r"^module %s\b", layout_cells()),
    "cdl": lambda b: view_in(b, "lib/urchin_slices.cdl", r"^\.subckt %s ", layout_cells()),
    "spice": lambda b: view_in(b, "lib/urchin_slices.spice", r"^\.subckt %s ", layout_cells()),
    "liberty-typ": lambda b: view_liberty(b, "typ"),
    "liberty-fast": lambda b: view_liberty(b, "fast"),
    "liberty-slow": lambda b: view_liberty(b, "slow"),
    "liberty-rc": view_liberty_rc,
    "liberty-limits": lambda b: view_liberty_groups(b, outputs_limited, "an output pin without max_capacitance and max_transition"),
    "liberty-constraint-tables": lambda b: view_liberty_groups(b, constraints_tabled, "setup or hold a scalar"),
    "liberty-physical-cells": physical_in_liberty,
}


def damage_class(build, cls):
    """Every laid-out cell's result of one damage class, as its run wrote it
    (build/damage/<cell>/<cls>.json, make damage-runs), never the table a later step writes."""
    import damage_suite
    if cls not in dict(damage_suite.CLASSES):
        return None, f"not built: the damage suite (flow/damage_suite.py) has no class {cls}"
    bad = []
    for c in layout_cells():
        res, why = verdict.read_json(os.path.join(build, "damage", c, cls + ".json"))
        if why or not isinstance(res, dict):
            bad.append(f"{c} not run ({why or 'garbled'})")
        elif res.get("status") == "n/a" and not res.get("by"):
            bad.append(f"{c} n/a without a reason")
        elif res.get("status") not in ("caught", "n/a"):
            bad.append(f"{c} {res.get('status')}")
    return missing(bad, "not caught")


CORNER_RUNS = {"schematic": ("sim", "SIM_CELLS"), "c": ("sim-pex", "PEX_CELLS"), "rc": ("sim-rc", "RC_CELLS")}


def corner_runs(build, corner, extraction):
    d, cells_var = CORNER_RUNS[extraction]
    cells = make_var(cells_var)
    if not cells:
        return None, f"make print-{cells_var} names no cell"
    bad = []
    for c in cells:
        r, why = verdict.read_bench(os.path.join(build, d, f"{c}_{corner}"), c, corner)
        if not r["pass"]:
            bad.append(c + (" (not run)" if why and not r["checks"] else " (FAIL)"))
    return missing(bad, f"of {len(cells)} cells, not passing")


def miss_state(build, m):
    """A listed failing test case: its record from this build's test run (tests/run.sh)."""
    path = os.path.join(MISS_DIR or os.path.join(build, "tests", "misses"), m["miss"] + ".json")
    r, why = verdict.read_json(path)
    if why or not isinstance(r, dict) or r.get("id") != m["miss"]:
        return None, f"not run in this build ({os.path.relpath(path, build)}: {why or 'garbled'}); {m['why']}"
    return None, f"fails as listed: {r.get('failure', '?')}; {m['why']}"


def measure(build, row):
    """(value, note): value None when there is no measurement; note says why or how."""
    m = row["measure"]
    kind = m["kind"]
    if kind == "bench":
        f, why = bench_figures(build, m)
        if f is None:
            return None, why
        if m["key"] not in f:
            return None, f"the bench reports no {m['key']}"
        return f[m["key"]], ""
    if kind == "energy":
        f, why = bench_figures(build, m)
        if f is None:
            return None, why
        if not f.get("fmax_GHz") or "i_vee_mA" not in f:
            return None, "the bench reports no top rate or current"
        # mW / (Gb/s) = pJ/bit; the supply current includes the output drivers' tails
        return round(f["i_vee_mA"] * abs(L.VEE) / f["fmax_GHz"], 3), \
            f"{f['i_vee_mA']} mA x {abs(L.VEE)} V / {f['fmax_GHz']} Gb/s"
    if kind == "area":
        g = gen_line(build, m["cell"])
        if g is None:
            return None, f"not measured ({m['cell']} not built)"
        return round(float(g.group(3)) * float(g.group(4)), 1), f"{g.group(1)} sites"
    if kind == "solve":
        composed = set(make_list("list-composed"))
        times = []
        for c in make_list("list-cells"):
            if c in composed:
                continue
            g = gen_line(build, c)
            if g is None:
                return None, f"not measured ({c} not built)"
            times.append((float(g.group(6)), c))
        if not times:
            return None, "no slice built"
        t, c = max(times)
        return t, c
    if kind == "benches":
        # every bench of a set (a make list of cell_corner names) run in build/<dir>: how many failed or are missing
        bad = []
        pairs = make_list(m["list"])
        if not pairs:
            return None, f"make {m['list']} names no bench"
        for pc in pairs:
            corner = max((k for k in L.CORNERS if pc.endswith("_" + k)), key=len, default=None)
            r, why = verdict.read_bench(os.path.join(build, m["dir"], pc), pc[:-len(corner) - 1] if corner else None,
                                        corner)
            if not r["pass"]:
                bad.append(pc + (f" ({why})" if why else ""))
        return len(bad), (f"{len(pairs)} benches; failing: " + ", ".join(bad)) if bad else f"{len(pairs)} benches"
    if kind == "straps":
        # a composed cell's rails with and without its power straps (flow/rc_straps.py, make straps)
        path = os.path.join(build, "rc", m["cell"], "straps.json")
        r, why = verdict.read_json(path)
        if why or not isinstance(r, dict) or r.get("cell") != m["cell"] or not isinstance(r.get("ratio_min"), (int, float)):
            return None, f"not measured ({os.path.relpath(path, build)}: {why or 'garbled'})"
        return r["ratio_min"], ", ".join(f"{k} {v['with_straps_ohm']} -> {v['without_straps_ohm']} ohm"
                                         for k, v in sorted(r["nets"].items()))
    if kind == "finding":
        # a finding in a file the project does not write: not met until resolved where it comes from
        return None, m["finding"]
    if kind == "undamaged":
        # a check that no test has yet shown failing on a damaged input (tests/undamaged.json):
        # not met until that case exists and the row leaves the list
        return None, m["missing"]
    if kind == "em":
        return em_ratio(build, m["cell"])
    if kind == "cell":
        return cell_built(build, m["cell"])
    if kind == "view":
        if m["view"] not in VIEWS:
            return None, "no check of this view in flow/figures.py"
        return VIEWS[m["view"]](build)
    if kind == "damage":
        return damage_class(build, m["cls"])
    if kind == "corner":
        return corner_runs(build, m["corner"], m["extraction"])
    if kind == "miss":
        return miss_state(build, m)
    if kind == "ci":
        # the last full, passing .ci/run on the stated cores (it copies its record there)
        for p in (os.path.join(TOP, "reports", "ci_time.json"),):
            if os.path.exists(p):
                r = json.load(open(p))
                if r.get("cores", 0) > m["cores"]:
                    return None, f"{r['seconds']:.0f} s measured on {r['cores']} cores, not {m['cores']}"
                return round(r["seconds"]), f"{r['cores']} cores, {os.path.relpath(p, TOP)}"
        return None, "not measured (no reports/ci_time.json: a passing .ci/run writes it)"
    die(f"target {row['id']}: unknown measurement kind {kind}")


def judge(row, value):
    lim = limit_of(row)
    if value is None:
        return False
    op = row["op"]
    if op == ">=":
        return value >= lim
    if op == "<=":
        return value <= lim
    if op == "within":
        return lim[0] <= value <= lim[1]
    die(f"target {row['id']}: unknown op {op}")


def fmt_target(row):
    if row["measure"]["kind"] == "undamaged":
        return "a damaged input it fails on"
    if row["measure"]["kind"] == "finding":
        return "resolved"
    if row["measure"]["kind"] in PROMISED:
        return PROMISE_TARGET[row["measure"]["kind"]]
    lim = limit_of(row)
    if row["op"] == "within":
        return f"{lim[0]}..{lim[1]} {row['unit']}"
    return f"{row['op']} {lim} {row['unit']}"


def rows(build, targets):
    out = []
    for t in targets:
        v, note = measure(build, t)
        shown = "-" if v is None else f"{v} {t['unit']}"
        if t["measure"]["kind"] in PROMISED and v == 0:
            shown = "built"
        out.append({"id": t["id"], "what": t["what"], "target": fmt_target(t),
                    "measured": shown, "note": note,
                    "met": judge(t, v), "source": t["source"], "volatile": bool(t.get("volatile"))})
    return out


def markdown(rs):
    lines = ["# Figures the library states, and where they stand",
             "",
             "Generated by `make figures` (flow/figures.py) from tech/targets.json, cells/*/targets.json, the cells, "
             "views, damage classes and corners docs/specification.md promises, tests/undamaged.json, "
             "tests/misses.json and the build's measurements. A row with no measurement is not met. CI prints "
             "the rows not met at the end of every run; `make release` refuses while any row is not met.",
             "",
             "| id | figure | target | measured | met | how measured | source |",
             "|---|---|---|---|---|---|---|"]
    for r in rs:
        lines.append(f"| {r['id']} | {r['what']} | {r['target']} | {r['measured']} | "
                     f"{'yes' if r['met'] else '**no**'} | {r['note'] or '-'} | {r['source']} |")
    unmet = sum(not r["met"] for r in rs)
    lines += ["", f"{len(rs)} figures, {len(rs) - unmet} met, {unmet} not met.", ""]
    return "\n".join(lines)


def parse_md(text):
    out = {}
    for line in text.splitlines():
        t = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(t) == 7 and t[0] not in ("id", "---"):
            out[t[0]] = t
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cmd", choices=("table", "unmet", "release", "compare", "targets", "show"))
    ap.add_argument("--source", action="append", default=[],
                    help="show: only the rows whose source names this section (\"Speed\"; repeatable)")
    ap.add_argument("--spec", default=SPEC, help="the specification the library's targets are held against")
    ap.add_argument("--build", default=os.path.join(TOP, "build"))
    ap.add_argument("--undamaged", default=UNDAMAGED, help="the checks without a damaged case")
    ap.add_argument("--misses", default=MISSES, help="the listed failing test cases")
    ap.add_argument("--miss-dir", help="the test run's records of them (BUILD/tests/misses)")
    ap.add_argument("--targets", default=DEFAULT_TARGETS)
    ap.add_argument("--md")
    ap.add_argument("--json")
    ap.add_argument("--committed")
    a = ap.parse_args()
    global MISS_DIR
    MISS_DIR = a.miss_dir
    targets = load_targets(a.targets, a.spec, a.undamaged, a.misses)
    if os.path.abspath(a.targets) == DEFAULT_TARGETS:
        check_sources(targets, a.spec)   # the library's own list follows its specification
    if a.cmd == "targets":
        print(json.dumps({"targets": targets}, indent=1))
        return
    rs = rows(a.build, targets)
    unmet = [r for r in rs if not r["met"]]
    if a.cmd == "table":
        md = a.md or os.path.join(a.build, "figures", "figures.md")
        js = a.json or os.path.join(a.build, "figures", "figures.json")
        os.makedirs(os.path.dirname(md), exist_ok=True)
        for path, text in ((md, markdown(rs)), (js, json.dumps(rs, indent=1) + "\n")):
            open(path + ".tmp", "w").write(text)
            os.replace(path + ".tmp", path)
        print(f"figures: {len(rs)} targets, {len(unmet)} not met -> {md}")
    elif a.cmd == "unmet":
        print(f"Figures not yet met ({len(unmet)} of {len(rs)}: targets, promised cells, views, damage classes "
              f"and corners, listed misses, checks without a damaged case, findings):")
        for r in unmet:
            print(f"  NOT MET {r['id']}: {r['what']}: target {r['target']}, measured {r['measured']}"
                  + (f" ({r['note']})" if r["note"] else ""))
    elif a.cmd == "show":
        picked = [r for r in rs if not a.source or section_of(r["source"]) in a.source]
        if not picked:
            die(f"no figure whose source names {', '.join(a.source)}")
        w = max(len(r["what"]) for r in picked)
        for r in picked:
            print(f"{r['what']:<{w}}  target {r['target']:<14} measured {r['measured']:<14} {'met' if r['met'] else 'NOT MET'}"
                  + (f"  ({r['note']})" if r["note"] and not r["met"] else ""))
    elif a.cmd == "release":
        if unmet:
            die("no release while figures are not met: " + ", ".join(r["id"] for r in unmet), 1)
        print(f"figures: all {len(rs)} targets met")
    else:
        if not a.committed or not os.path.exists(a.committed):
            die(f"no committed table {a.committed}")
        old, new = parse_md(open(a.committed).read()), parse_md(markdown(rs))
        diff = []
        for k in sorted(set(old) | set(new)):
            if k not in old or k not in new:
                diff.append(f"{k}: only in the {'regenerated' if k in new else 'committed'} table")
                continue
            # a volatile row (a time this machine measured: a solve under a parallel build's
            # load, CI's wall time) is compared by what it states; its value and so its verdict
            # are this machine's (ecl_tsdff's solve: 8.7 s on 2 cores, 10.1 in an 8-job build),
            # and `unmet`, which CI prints at the end of every run, judges it there
            vol = next(r["volatile"] for r in rs if r["id"] == k)
            cols = [i for i in range(7) if not (vol and i in (3, 4, 5))]
            if [old[k][i] for i in cols] != [new[k][i] for i in cols]:
                diff.append(f"{k}: committed {' | '.join(old[k])} / regenerated {' | '.join(new[k])}")
        if diff:
            die("the committed table differs from the regenerated one (make figures, then copy "
                "build/figures/figures.md to reports/): " + "; ".join(diff), 1)
        print(f"figures: the committed table equals the regenerated one ({len(new)} rows)")


if __name__ == "__main__":
    main()
