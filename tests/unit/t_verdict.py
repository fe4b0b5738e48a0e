#!/usr/bin/env python3
"""sim/verdict.py, the reader every report and figure takes a bench's, DRC's and LVS's
verdict from: a result of its own run, readable and consistent, or a FAIL that says why.
Cases (no build needed): a bench that passed (exit 0, result PASS) and one that failed
(exit 1, result FAIL) read as they are; an earlier run's PASS without this run's exit code,
a crash (exit 137) beside an earlier PASS, an exit code that disagrees with the result, a
garbled exit code, a garbled or cut-short result, a result whose verdict disagrees with its
checks, one with no check, and another cell's result all read FAIL; drc.json and lvs.json
missing, garbled or inconsistent read FAIL; write_json leaves no temporary file."""
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, TOP, work_dir  # noqa: E402
sys.path.insert(0, os.path.join(TOP, "sim"))
import verdict  # noqa: E402

WORK = work_dir(__file__)
check = Checks()


def bench_dir(name, result=None, rc=None, raw=None):
    d = os.path.join(WORK, name)
    os.makedirs(d)
    if result is not None:
        verdict.write_json(os.path.join(d, "result.json"), result)
    if raw is not None:
        open(os.path.join(d, "result.json"), "w").write(raw)
    if rc is not None:
        open(os.path.join(d, "rc"), "w").write(rc)
    return d


def result(ok, cell="ecl_x", corner="typ"):
    return {"cell": cell, "corner": corner, "pass": ok, "figures": {"i_vee_mA": 2.0},
            "checks": {"func": {"ok": True, "detail": ""}, "vce_func": {"ok": ok, "detail": ""}}}


def reads(d, **kw):
    r, why = verdict.read_bench(d, "ecl_x", "typ", **kw)
    return r["pass"], why is None


check.equal("a passing bench reads PASS", reads(bench_dir("pass", result(True), "0\n")), (True, True))
check.equal("a failing bench reads FAIL, as its own verdict", reads(bench_dir("fail", result(False), "1\n")), (False, True))
check.equal("an earlier PASS without this run's exit code reads FAIL", reads(bench_dir("norc", result(True))), (False, False))
check.equal("a crash (exit 137) beside an earlier PASS reads FAIL", reads(bench_dir("crash", result(True), "137\n")),
       (False, False))
check.equal("a crash that left no result reads FAIL", reads(bench_dir("gone", None, "137\n")), (False, False))
check.equal("exit 0 beside a FAIL result reads FAIL", reads(bench_dir("dis0", result(False), "0\n")), (False, False))
check.equal("exit 1 beside a PASS result reads FAIL", reads(bench_dir("dis1", result(True), "1\n")), (False, False))
check.equal("a garbled exit code reads FAIL", reads(bench_dir("rcx", result(True), "zero\n")), (False, False))
check.equal("a cut-short result reads FAIL", reads(bench_dir("cut", None, "0\n", raw=json.dumps(result(True))[:40])),
       (False, False))
bad = result(True)
bad["checks"]["vce_func"]["ok"] = False
check.equal("a PASS whose checks do not all pass reads FAIL", reads(bench_dir("liar", bad, "0\n")), (False, False))
empty = dict(result(True), checks={})
check.equal("a result with no check reads FAIL", reads(bench_dir("empty", empty, "0\n")), (False, False))
check.equal("another cell's result reads FAIL", reads(bench_dir("foreign", result(True, cell="ecl_y"), "0\n")),
       (False, False))
check.equal("another corner's result reads FAIL", reads(bench_dir("corner", result(True, corner="wcs"), "0\n")),
       (False, False))
check.equal("a run whose caller read its exit code itself", reads(bench_dir("own", result(True)), need_rc=False),
       (True, True))
r, why = verdict.read_bench(os.path.join(WORK, "crash"), "ecl_x", "typ")
check.equal("the crash's reason names its exit code", "137" in (why or ""), True)

drc = os.path.join(WORK, "drc.json")
verdict.write_json(drc, {"cell": "ecl_x", "errors": 0, "by_rule": {}})
check.equal("a clean drc.json reads clean", verdict.read_drc(drc, "ecl_x")[0]["errors"], 0)
verdict.write_json(drc, {"cell": "ecl_x", "errors": 0, "by_rule": {"M1.b": 2}})
check.equal("a drc.json whose count disagrees with its rules reads FAIL", verdict.read_drc(drc, "ecl_x")[0]["errors"], None)
open(drc, "w").write('{"cell": "ecl_x", "err')
check.equal("a cut-short drc.json reads FAIL", verdict.read_drc(drc, "ecl_x")[0]["errors"], None)
os.remove(drc)
check.equal("a missing drc.json reads FAIL", verdict.read_drc(drc, "ecl_x")[0]["errors"], None)
verdict.write_json(drc, {"cell": "ecl_y", "errors": 0, "by_rule": {}})
check.equal("another cell's drc.json reads FAIL", verdict.read_drc(drc, "ecl_x")[0]["errors"], None)

lvs = os.path.join(WORK, "lvs.json")
verdict.write_json(lvs, {"cell": "ecl_x", "result": "PASS", "problems": []})
check.equal("a PASS lvs.json reads PASS", verdict.read_lvs(lvs, "ecl_x")[0]["result"], "PASS")
verdict.write_json(lvs, {"cell": "ecl_x", "result": "PASS", "problems": ["net X mismatch"]})
check.equal("a PASS lvs.json with a problem reads FAIL", verdict.read_lvs(lvs, "ecl_x")[0]["result"], "FAIL")
verdict.write_json(lvs, {"cell": "ecl_x", "result": "MAYBE", "problems": []})
check.equal("an lvs.json with another word reads FAIL", verdict.read_lvs(lvs, "ecl_x")[0]["result"], "FAIL")
os.remove(lvs)
check.equal("a missing lvs.json reads FAIL", verdict.read_lvs(lvs, "ecl_x")[0]["result"], "FAIL")
check.equal("write_json leaves no temporary file", sorted(f for f in os.listdir(WORK) if ".tmp" in f), [])
check.done()
