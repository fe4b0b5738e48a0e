#!/usr/bin/env python3
"""Each bench check fails on a damaged netlist; the good netlist passes the whole bench
(every check, the VCE monitor included) and so that check.
Cases: tests/cases/damage.txt. Damaged copies go under build/tests/damage/."""
import json, os, re, subprocess, sys

TOP = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OUT = os.path.join(TOP, "build", "tests", "damage")
CORNER = "typ"


def bench(cell, netlist, out):
    p = subprocess.run([sys.executable, os.path.join(TOP, "sim", "run.py"), "--cell", cell, "--netlist", netlist,
                        "--corner", CORNER, "--out", out], capture_output=True, text=True)
    rj = os.path.join(out, "result.json")
    if not os.path.exists(rj):
        return p.returncode, {}, p.stderr.strip()
    return p.returncode, json.load(open(rj))["checks"], ""


def main():
    os.makedirs(OUT, exist_ok=True)
    cases = []
    for line in open(os.path.join(TOP, "tests", "cases", "damage.txt")):
        if line.strip() and not line.startswith("#"):
            cases.append([x.strip() for x in line.rstrip("\n").split(" | ")])
    good = {}
    fails = 0
    for n, (cell, pat, rep, check) in enumerate(cases):
        src = os.path.join(TOP, "build", "netlist", cell + ".spice")
        if not os.path.exists(src):
            print("FAIL %s: no netlist %s (make netlist first)" % (cell, src))
            fails += 1
            continue
        if cell not in good:
            good[cell] = bench(cell, src, os.path.join(OUT, cell + "_good"))
        rc, checks, err = good[cell]
        if rc != 0:
            bad_checks = sorted(k for k, c in checks.items() if not c["ok"])
            print("FAIL %s: good netlist does not pass the whole bench (rc %d, failing %s %s)" % (cell, rc, bad_checks, err))
            fails += 1
            continue
        if not checks.get(check, {}).get("ok"):
            print("FAIL %s/%s: good netlist does not pass the check (%s)" % (cell, check, checks.get(check, err)))
            fails += 1
            continue
        text = open(src).read()
        bad, k = re.subn(pat, rep.replace("\\n", "\n"), text, count=1)
        if k != 1:
            print("FAIL %s/%s: damage pattern not found" % (cell, check))
            fails += 1
            continue
        dst = os.path.join(OUT, "%s_%d.spice" % (cell, n))
        open(dst, "w").write(bad)
        rc, checks, err = bench(cell, dst, os.path.join(OUT, "%s_%d" % (cell, n)))
        c = checks.get(check)
        if rc == 1 and c is not None and not c["ok"]:
            print("ok   %s/%s fails on the damage: %s" % (cell, check, c["detail"]))
        else:
            print("FAIL %s/%s: damaged netlist not caught (rc %d, %s)" % (cell, check, rc, c or err))
            fails += 1
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
