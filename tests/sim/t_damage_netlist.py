#!/usr/bin/env python3
"""Each bench check fails on a damaged netlist; the good netlist passes the whole bench
(every check, the VCE monitor included) and so that check.
Cases: tests/cases/damage/<cell>.txt (one line per check: regex | replacement | check). Damaged copies go under build/tests/damage/. The good
netlist's result is the one `make sim` wrote for the same bytes; the damaged benches run
in parallel."""
import hashlib, json, os, re, subprocess, sys
from concurrent.futures import ThreadPoolExecutor

TOP = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OUT = os.path.join(TOP, "build", "tests", "damage")
CORNER = "typ"


def bench(cell, netlist, out, check=None):
    # a DEMUX check other than the rate sweep's own is read without the sweep
    no_rate = ["--no-rate"] if cell.startswith("ecl_demux") and check not in (None, "demux_max_rate") else []
    p = subprocess.run([sys.executable, os.path.join(TOP, "sim", "run.py"), "--cell", cell, "--netlist", netlist,
                        "--corner", CORNER, "--out", out] + no_rate, capture_output=True, text=True)
    rj = os.path.join(out, "result.json")
    if not os.path.exists(rj):
        return p.returncode, {}, p.stderr.strip()
    return p.returncode, json.load(open(rj))["checks"], ""


def good_result(cell, src):
    """The good netlist's bench: the one `make sim` ran on these very bytes (result.json
    carries the netlist's hash), else run here."""
    rj = os.path.join(TOP, "build", "sim", "%s_%s" % (cell, CORNER), "result.json")
    sha = hashlib.sha256(open(src, "rb").read()).hexdigest()
    if os.path.exists(rj):
        r = json.load(open(rj))
        if r.get("netlist_sha256") == sha:
            return (0 if r["pass"] else 1), r["checks"], ""
    return bench(cell, src, os.path.join(OUT, cell + "_good"))


def main():
    os.makedirs(OUT, exist_ok=True)
    cases = []
    folder = os.path.join(TOP, "tests", "cases", "damage")
    for name in sorted(os.listdir(folder)):
        cell = name[:-len(".txt")]
        for line in open(os.path.join(folder, name)):
            if line.strip() and not line.startswith("#"):
                cases.append([cell] + [x.strip() for x in line.rstrip("\n").split(" | ")])
    good = {}
    fails = 0
    todo = []   # (n, cell, check, damaged netlist)
    for n, (cell, pat, rep, check) in enumerate(cases):
        src = os.path.join(TOP, "build", "netlist", cell + ".spice")
        if not os.path.exists(src):
            print("FAIL %s: no netlist %s (make netlist first)" % (cell, src))
            fails += 1
            continue
        if cell not in good:
            good[cell] = good_result(cell, src)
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
        todo.append((n, cell, check, dst))
    # the damaged benches are independent: one per core
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        runs = list(pool.map(lambda t: bench(t[1], t[3], os.path.join(OUT, "%s_%d" % (t[1], t[0])), t[2]), todo))
    for (n, cell, check, dst), (rc, checks, err) in zip(todo, runs):
        c = checks.get(check)
        if rc == 1 and c is not None and not c["ok"]:
            print("ok   %s/%s fails on the damage: %s" % (cell, check, c["detail"]))
        else:
            print("FAIL %s/%s: damaged netlist not caught (rc %d, %s)" % (cell, check, rc, c or err))
            fails += 1
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
