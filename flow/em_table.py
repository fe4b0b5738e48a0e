#!/usr/bin/env python3
"""The electromigration table of every cell: its worst ratio and where, from each cell's
build/em/<cell>/em.json (flow/em_check.py), worst first.

  em_table.py --build B --out em.md CELL...

A cell without its check's result is a row that says so, never left out; exit 1 then (the
table is still written, naming it), 2 on bad input.
"""
import argparse, json, os, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))


def describe(e):
    """One line of an element of em.json (as flow/em_check.py's describe)."""
    if not e:
        return "no current"
    if e["kind"] == "wire":
        return "%s %s %.2f um, %.3f mA of %.3f" % ("rail" if e.get("rail") else "wire", e["layer"], e["width_um"],
                                                 e["current_mA"], e["limit_mA"])
    if e["kind"] == "via":
        return "%s, %d cut(s), %.3f mA in one of %.3f" % (e["layer"], e["cuts"], e["current_mA"], e["limit_mA"])
    return "%s: %.3f mA of %.3f" % (e["id"], e["current_mA"], e["limit_mA"])


def read(build, cell):
    path = os.path.join(build, "em", cell, "em.json")
    try:
        r = json.load(open(path))
        float(r["ratio"]), r["over"]["wiring"], r["over"]["rail"], r["over"]["device"]
        return r, None
    except (OSError, ValueError, KeyError, TypeError) as e:
        return None, "%s: %s" % (os.path.relpath(path, build), type(e).__name__)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args()
    rows, bad = [], []
    for c in a.cells:
        r, why = read(a.build, c)
        if why:
            bad.append(c)
            rows.append((float("inf"), "| %s | - | not checked (%s) | | | | |" % (c, why)))
            continue
        w, o = r["worst"], r["over"]
        rows.append((r["ratio"], "| %s | %.3f | %s | %s | %s | %s | %s |" % (
            c, r["ratio"], describe(w), "%.3f" % r["worst_wiring"]["ratio"] if r["worst_wiring"] else "-",
            "%.3f" % r["worst_rail"]["ratio"] if r["worst_rail"] else "-",
            "%.3f" % r["worst_device"]["ratio"] if r["worst_device"] else "-",
            "%d / %d / %d" % (o["wiring"], o["rail"], o["device"]))))
    rows.sort(key=lambda x: -x[0])
    text = "\n".join(["# Electromigration, every cell", "",
                      "Each cell's worst ratio of current to the kit's DC limit (SG13G2 Process Specification, section "
                      "2.15; devices: their own rating), over every input and stored state at the corners of `make em` "
                      "(flow/em_check.py; per cell: build/em/<cell>/em.md). Worst first.", "",
                      "| cell | worst ratio | where | own wiring | rails | devices | items over: wiring / rails / devices |",
                      "|---|---|---|---|---|---|---|"] + [r for _, r in rows]) + "\n"
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out + ".tmp", "w") as f:
        f.write(text)
    os.replace(a.out + ".tmp", a.out)
    if bad:
        print("em_table: not checked: %s" % " ".join(bad), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
