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
section of it, and that section's table states the row's id with the same target.
A measurement that does not exist yet (a cell not built, an extraction not written) is a row
not met, never a skipped one. Measurements are read from the build, never typed here.
"""
import argparse
import json
import os
import re
import subprocess
import sys

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(TOP, "sim"))
import levels as L  # noqa: E402
import verdict  # noqa: E402  (a bench's result held against its exit code)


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


def load_targets(path):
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
        for r in rows:
            if cell:
                r["measure"]["cell"] = cell
        t += rows
    if os.path.abspath(path) == DEFAULT_TARGETS:
        t += undamaged_rows()
    ids = [r["id"] for r in t]
    if len(set(ids)) != len(ids):
        die("duplicate target ids: %s" % ", ".join(sorted({i for i in ids if ids.count(i) > 1})))
    return t


def undamaged_rows():
    """tests/undamaged.json: every check the tests run that no test yet feeds a damaged input,
    as a row of the list (never met while it is listed)."""
    try:
        checks = json.load(open(UNDAMAGED))["checks"]
    except (OSError, ValueError, KeyError) as e:
        die(f"cannot read {UNDAMAGED}: {e}")
    return [{"id": "undamaged-" + c["id"], "what": f"a check with no damaged case yet: {c['where']}",
             "op": "<=", "target": 0, "unit": "checks without a damaged case",
             "measure": {"kind": "undamaged", "missing": c["missing"]}, "source": "docs/specification.md (Checks)"}
            for c in checks]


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
        elif t["measure"]["kind"] not in UNSTATED and spec[sec].get(t["id"]) != fmt_target(t):
            bad.append(f"{t['id']}: section {sec} states {spec[sec].get(t['id'])!r}, the row {fmt_target(t)!r}")
    if bad:
        die("the targets do not follow the specification: " + "; ".join(bad))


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


def make_list(target):
    return subprocess.run(["make", "-s", "--no-print-directory", "-C", TOP, target],
                          capture_output=True, text=True).stdout.split()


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
    lim = limit_of(row)
    if row["op"] == "within":
        return f"{lim[0]}..{lim[1]} {row['unit']}"
    return f"{row['op']} {lim} {row['unit']}"


def rows(build, targets):
    out = []
    for t in targets:
        v, note = measure(build, t)
        out.append({"id": t["id"], "what": t["what"], "target": fmt_target(t),
                    "measured": "-" if v is None else f"{v} {t['unit']}", "note": note,
                    "met": judge(t, v), "source": t["source"], "volatile": bool(t.get("volatile"))})
    return out


def markdown(rs):
    lines = ["# Figures the library states, and where they stand",
             "",
             "Generated by `make figures` (flow/figures.py) from tech/targets.json, cells/*/targets.json and the build's "
             "measurements. A row with no measurement is not met. CI prints the rows not met at the end "
             "of every run; `make release` refuses while any row is not met.",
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
    ap.add_argument("--targets", default=DEFAULT_TARGETS)
    ap.add_argument("--md")
    ap.add_argument("--json")
    ap.add_argument("--committed")
    a = ap.parse_args()
    targets = load_targets(a.targets)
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
        print(f"Figures not yet met ({len(unmet)} of {len(rs)}, tech/targets.json and cells/*/targets.json):")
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
