#!/usr/bin/env python3
"""Each bench check fails on a damaged netlist; the good netlist passes the whole bench
(every check, the VCE monitor included) and so that check.
Cases: tests/cases/damage/<cell>.txt (one line per check: regex | replacement | check). Damaged copies go into the
test's work folder; a case folder without a case, or a file without one, fails. The good
netlist's result is the one `make sim` wrote for the same bytes; the damaged benches run
in parallel."""
import hashlib, os, re, subprocess, sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import TOP, work_dir  # noqa: E402
SIM = os.path.join(TOP, "sim")
sys.path.insert(0, SIM)
import cells  # noqa: E402
import verdict  # noqa: E402
OUT = work_dir(__file__)
CORNER = "typ"
# a DEMUX check other than the rate sweep's own is read from its 10 Gb/s checks alone
# (sim/bench_demux.py at_10g, the bench without its sweep), the rest of the bench as make runs it
AT_10G = "import sys; sys.path.insert(0, %r); import run, bench_demux; run.main(sys.argv[1:], bench=bench_demux.at_10g)" % SIM


def bench(cell, netlist, out, check=None):
    argv = ["--cell", cell, "--netlist", netlist, "--corner", CORNER, "--out", out]
    at_10g = cells.load(cell).BENCH["kind"] == "demux" and check not in (None, "demux_max_rate")
    cmd = [sys.executable, "-c", AT_10G] if at_10g else [sys.executable, os.path.join(SIM, "run.py")]
    p = subprocess.run(cmd + argv, capture_output=True, text=True)
    r, why = verdict.read_bench(out, cell, CORNER, need_rc=False)
    if why:
        return p.returncode, {}, (p.stderr.strip() or why)
    return p.returncode, r["checks"], ""


def good_result(cell, src):
    """The good netlist's bench: the one `make sim` ran on these very bytes (result.json
    carries the netlist's hash, and its exit code is held against it), else run here."""
    r, why = verdict.read_bench(os.path.join(TOP, "build", "sim", "%s_%s" % (cell, CORNER)), cell, CORNER)
    sha = hashlib.sha256(open(src, "rb").read()).hexdigest()
    if not why and r.get("netlist_sha256") == sha:
        return (0 if r["pass"] else 1), r["checks"], ""
    return bench(cell, src, os.path.join(OUT, cell + "_good"))


def main():
    cases = []
    folder = os.path.join(TOP, "tests", "cases", "damage")
    files = sorted(f for f in os.listdir(folder) if f.endswith(".txt"))
    if not files:
        print("FAIL no damage case in %s: the test would check nothing" % folder)
        sys.exit(1)
    for name in files:
        cell = name[:-len(".txt")]
        n0 = len(cases)
        for line in open(os.path.join(folder, name)):
            if line.strip() and not line.startswith("#"):
                cases.append([cell] + [x.strip() for x in line.rstrip("\n").split(" | ")])
        if len(cases) == n0:
            print("FAIL %s holds no case" % name)
            sys.exit(1)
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
