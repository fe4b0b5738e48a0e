#!/usr/bin/env python3
"""Collect the block flow's results into one JSON and one table; exit 1 unless all clean.

usage: block_status.py BLOCK_DIR TOP
Reads BLOCK_DIR/route/summary.txt (OpenROAD), pin_access.rpt, lef_check.json, drc.json,
lvs.json and the step timings (BLOCK_DIR/time.<step>, seconds) and writes
BLOCK_DIR/block.json. A result that is missing, garbled or cut short makes the block not
clean, naming it ("unreadable"), never a pass.
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "sim"))
import verdict  # noqa: E402  (verdict files: their own run's, readable, or a FAIL that says why)


def read_kv(path):
    out = {}
    if os.path.isfile(path):
        for line in open(path):
            if " = " in line:
                k, v = line.strip().split(" = ", 1)
                out[k] = v
    return out


TRAILER = re.compile(r"^# (\d+) connected signal pins, fewest access points \S+, (\d+) below (\d+)$")


def pin_access(rpt):
    """(rows, fewest, below 2, why): the router's access points per pin; a report that is
    missing, cut short or unparsed is a problem (why), never a clean one."""
    try:
        text = open(rpt).read().splitlines()
    except OSError:
        return None, None, None, "no pin access report (%s)" % os.path.basename(rpt)
    rows = [l.split() for l in text if l.strip() and not l.startswith("#")]
    tail = TRAILER.match(text[-1]) if text else None
    if not tail or int(tail.group(1)) != len(rows):
        return None, None, None, "the pin access report is cut short or garbled (its last line does not count its rows)"
    try:
        counts = [int(r[3]) / (int(r[4][1:]) if len(r) > 4 else 1) for r in rows]
    except (IndexError, ValueError):
        return None, None, None, "the pin access report holds a line that is not a pin"
    return len(rows), (min(counts) if counts else None), sum(1 for c in counts if c < 2), None


def main():
    d, top = sys.argv[1:3]
    problems = []
    route = read_kv(os.path.join(d, "route", "summary.txt"))
    drc, why = verdict.read_drc(os.path.join(d, "drc.json"), top)
    problems += [why] if why else []
    lvs, why = verdict.read_lvs(os.path.join(d, "lvs.json"), top)
    problems += [why] if why else []
    lef, why = verdict.read_json(os.path.join(d, "lef_check.json"))
    if why or not isinstance(lef, dict) or not lef or \
            not all(isinstance(v, dict) and isinstance(v.get("problems"), list) for v in lef.values()):
        problems.append(why or "lef_check.json is garbled")
        lef = None
    pa_pins, pa_min, pa_low, why = pin_access(os.path.join(d, "route", "pin_access.rpt"))
    problems += [why] if why else []
    times = {}
    for step in ("lef_check", "route", "pin_access_report", "merge", "drc", "lvs", "png"):
        tp = os.path.join(d, f"time.{step}")
        if os.path.isfile(tp):
            times[step] = float(open(tp).read().split()[0])
    s = {
        "block": top,
        "rows": route.get("rows"), "core_sites": route.get("core_sites"), "cell_sites": route.get("cell_sites"),
        "drt_violations": int(route["drt_violations"]) if "drt_violations" in route else None,
        "power_grid": {n: route.get(f"pg_{n}_routed") for n in ("GND", "VEE", "VBIAS")},
        "power_grid_failures": int(route["pg_failures_total"]) if "pg_failures_total" in route else None,
        "pin_access": {"signal_pins": pa_pins, "fewest": pa_min, "below_2": pa_low},
        "lef_check": None if lef is None else {c: v["problems"] for c, v in lef.items() if v["problems"]},
        "drc_errors": drc["errors"], "drc_by_rule": drc["by_rule"],
        "lvs": lvs["result"], "lvs_problems": lvs["problems"][:5],
        "unreadable": problems,
        "seconds": times,
    }
    clean = (not problems and s["drt_violations"] == 0 and s["power_grid_failures"] == 0
             and all(v == "OK" for v in s["power_grid"].values())
             and pa_low == 0 and pa_pins and s["lef_check"] == {} and s["drc_errors"] == 0 and s["lvs"] == "PASS")
    s["clean"] = bool(clean)
    verdict.write_json(os.path.join(d, "block.json"), s)
    print(f"{top}: rows {s['rows']} x {s['core_sites']} sites ({s['cell_sites']} cell sites), "
          f"DRT violations {s['drt_violations']}, power grid {s['power_grid']}, "
          f"pin access fewest {pa_min} over {pa_pins} pins, LEF check "
          f"{'ok' if s['lef_check'] == {} else s['lef_check']}, DRC {s['drc_errors']}, LVS {s['lvs']}")
    for p in problems:
        print(f"{top}: not clean: {p}")
    print(f"{top}: seconds " + " ".join(f"{k} {v:.1f}" for k, v in times.items()))
    sys.exit(0 if clean else 1)


if __name__ == "__main__":
    main()
