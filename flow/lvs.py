#!/usr/bin/env python3
"""Run the kit's LVS on one GDS against its schematic netlist and read the verdict.

usage: lvs.py GDS NETLIST TOPCELL RUN_DIR OUT.json   (run with $PYTHON_EXE)
run_lvs.py exits 0 even when the netlists differ, so the verdict is read from the
lvsdb cross-reference: every circuit, net, device and pin must match, and a pin on
one side only is a failure. Exit 0 on PASS, 1 on FAIL, 2 when LVS could not run.
"""
import json
import os
import subprocess
import sys


def fail(msg, code=2):
    sys.stderr.write(f"lvs: {msg}\n")
    sys.exit(code)


def verdict(lvsdb_path):
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(lvsdb_path)
    xref = lvs.xref()
    problems = []
    ok = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    circuits = 0
    for cp in xref.each_circuit_pair():
        circuits += 1
        a, b = cp.first(), cp.second()
        name = (a or b).name
        if a is None or b is None:
            problems.append(f"circuit {name} on one side only")
            continue
        if cp.status() not in ok:
            problems.append(f"circuit {name} does not match")
        for pp in xref.each_pin_pair(cp):
            if pp.first() is None or pp.second() is None:
                pin = pp.first() or pp.second()
                problems.append(f"pin {pin.name()} on one side only")
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in ok:
                net = np_.first() or np_.second()
                problems.append(f"net {net.name if net else '?'} mismatch")
        for dp in xref.each_device_pair(cp):
            if dp.status() not in ok:
                dev = dp.first() or dp.second()
                problems.append(f"device {dev.expanded_name() if dev else '?'} mismatch")
    if circuits == 0:
        problems.append("no circuits compared")
    return problems


def main():
    if len(sys.argv) != 6:
        fail("usage: lvs.py GDS NETLIST TOPCELL RUN_DIR OUT.json")
    gds, netlist, top, run_dir, out = sys.argv[1:]
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")
    deck = os.path.join(kit, "tech", "lvs", "run_lvs.py")
    if not os.path.isfile(deck):
        fail(f"the kit's run_lvs.py is missing (PDK_ROOT={os.environ.get('PDK_ROOT')!r})")
    for f in (gds, netlist):
        if not os.path.isfile(f):
            fail(f"no file {f}")
    os.makedirs(run_dir, exist_ok=True)
    db = os.path.join(run_dir, f"{top}.lvsdb")
    if os.path.exists(db):
        os.remove(db)
    cmd = [sys.executable, deck, f"--layout={gds}", f"--netlist={netlist}", f"--topcell={top}", f"--run_dir={run_dir}"]
    with open(os.path.join(run_dir, "lvs.log"), "w") as log:
        subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, check=False)
    if not os.path.isfile(db):
        fail(f"{top}: LVS left no database (see {run_dir}/lvs.log)")
    problems = verdict(db)
    result = "PASS" if not problems else "FAIL"
    with open(out + ".tmp", "w") as f:
        json.dump({"cell": top, "result": result, "problems": problems[:50]}, f, indent=1)
    os.replace(out + ".tmp", out)
    print(f"{top}: LVS {result}" + (f" ({len(problems)} problem(s); first: {problems[0]})" if problems else ""))
    sys.exit(0 if not problems else 1)


main()
