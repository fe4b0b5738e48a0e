#!/usr/bin/env python3
"""Run the kit's DRC (full deck, --no_density) on one GDS and count the errors by rule.

usage: drc.py GDS TOPCELL RUN_DIR OUT.json [TABLE ...]   (run with $PYTHON_EXE, which has klayout)
Exit 0 when clean, 1 on violations, 2 when the check could not run.

Sign-off is always the full deck. TABLEs (the deck's own table names, e.g. metal1, metaln)
run only those tables of the main deck: the damage suite uses it to show that the table
holding a rule reports a damaged copy (a subset of the deck reporting it means the full
deck does), about seven times faster than the full deck on a small cell.
"""
import glob
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sim"))
import verdict  # noqa: E402  (verdict files: removed first, written whole)


def fail(msg, code=2):
    sys.stderr.write(f"drc: {msg}\n")
    sys.exit(code)


def main():
    if len(sys.argv) < 5:
        fail("usage: drc.py GDS TOPCELL RUN_DIR OUT.json [TABLE ...]")
    gds, top, run_dir, out = sys.argv[1:5]
    verdict.remove(out)   # this run's verdict or none: a run that stops leaves no earlier one
    tables = sys.argv[5:]
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")
    deck = os.path.join(kit, "tech", "drc", "run_drc.py")
    if not os.path.isfile(deck):
        fail(f"the kit's run_drc.py is missing (PDK_ROOT={os.environ.get('PDK_ROOT')!r})")
    if not os.path.isfile(gds):
        fail(f"no layout {gds}")
    import klayout.rdb as rdb
    os.makedirs(run_dir, exist_ok=True)
    for old in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(old)
    # The full (maximal) deck: --disable_extra_rules and --table would skip rules such as M1.c1.
    cmd = [sys.executable, deck, f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--no_density"]
    cmd += [f"--table={t}" for t in tables]
    report = "_".join(tables) if tables else "full"
    # DRC_THREADS: the deck's thread count (run_drc.py takes it as --density_thr and uses it
    # for every table); unset, the deck uses every core.
    if os.environ.get("DRC_THREADS"):
        cmd.append(f"--density_thr={int(os.environ['DRC_THREADS'])}")
    # A private TMPDIR: the kit's PCell library writes fixed-name files there.
    env = dict(os.environ, TMPDIR=os.path.join(run_dir, ".tmp"))
    os.makedirs(env["TMPDIR"], exist_ok=True)
    # KLayout 0.30.8 now and then segfaults while tearing a deck's deep shape store down,
    # after the deck has finished (exit status 11, no report). That is the tool, not the
    # layout: the whole run is made again, at most twice.
    for attempt in range(3):
        with open(os.path.join(run_dir, "drc.log"), "w") as log:
            subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, check=False, env=env)
        crashed = "returned non-zero exit status 11" in open(os.path.join(run_dir, "drc.log")).read()
        if glob.glob(os.path.join(run_dir, f"*_{report}.lyrdb")) or not crashed:
            break
        sys.stderr.write(f"drc: {top}: KLayout crashed (signal 11) in the kit's deck; running it again\n")
        for old in glob.glob(os.path.join(run_dir, "*.lyrdb")):
            os.remove(old)
    dbs = glob.glob(os.path.join(run_dir, f"*_{report}.lyrdb"))
    if len(dbs) != 1:
        fail(f"{top}: the DRC run left no report (see {run_dir}/drc.log)")
    db = rdb.ReportDatabase("")
    db.load(dbs[0])
    by_rule = {}
    for item in db.each_item():
        name = db.category_by_id(item.category_id()).name()
        by_rule[name] = by_rule.get(name, 0) + 1
    errors = sum(by_rule.values())
    verdict.write_json(out, {"cell": top, "errors": errors, "by_rule": dict(sorted(by_rule.items())),
                             "deck": "tables " + " ".join(tables) if tables else "full"})
    rules = ", ".join(f"{k} x{v}" for k, v in sorted(by_rule.items()))
    print(f"{top}: DRC {errors} error(s)" + (f" ({rules})" if rules else ""))
    sys.exit(1 if errors else 0)


main()
