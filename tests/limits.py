"""Shared by the limit tests (tests/unit/t_limits_*.py): each gate judged by its own code on
synthetic records or waveforms, just inside and just past its limit, and judged again by a
copy of the code with the gate's comparison reversed (a planted bug, tests/cases/limits/*.patch,
applied to the copy only), where the just-past cases must give the wrong verdict.

A test file defines cases(tree) -> [(name, want, got, detail)]: want and got are the verdicts
(True: the gate passes the input) when the gate's code is imported from the folder tree
(TOP, or a patched copy). run(test_file, cases, planted) runs cases() in a fresh process for
TOP and for each planted patch, and checks: on TOP, every case gives its wanted verdict; with
each patch, every case the patch names gives the other one (the reversal is seen)."""
import json
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from testlib import Checks, TOP, work_dir  # noqa: E402

CASES = os.path.join(TOP, "tests", "cases", "limits")


def patched_files(patch):
    """The files a patch changes (its '+++ b/PATH' lines)."""
    out = []
    for line in open(patch):
        if line.startswith("+++ "):
            p = line.split()[1]
            out.append(p[2:] if p.startswith("b/") else p)
    if not out:
        raise SystemExit("FAIL: %s changes no file" % patch)
    return out


def patched_tree(work, patch, cases_dir=CASES):
    """A copy of TOP in which each top-level folder the patch touches is copied and every other
    entry is linked (read only), with the patch (in cases_dir) applied to the copy."""
    path = os.path.join(cases_dir, patch)
    if shutil.which("patch") is None:
        raise SystemExit("FAIL: patch is not installed (.ci/run installs it)")
    tree = os.path.join(work, "tree_" + patch[:-len(".patch")])
    os.makedirs(tree)
    touched = {f.split("/")[0] for f in patched_files(path)}
    for e in sorted(os.listdir(TOP)):
        if e in (".git", "build"):
            continue
        src = os.path.join(TOP, e)
        if e in touched:
            if os.path.isdir(src):
                shutil.copytree(src, os.path.join(tree, e), ignore=shutil.ignore_patterns("__pycache__"))
            else:
                shutil.copy2(src, os.path.join(tree, e))
        else:
            os.symlink(src, os.path.join(tree, e))
    os.symlink(os.path.join(TOP, "build"), os.path.join(tree, "build"))
    p = subprocess.run(["patch", "-s", "-p1", "-d", tree, "-i", path], capture_output=True, text=True)
    if p.returncode != 0:
        raise SystemExit("FAIL: %s does not apply: %s" % (patch, (p.stdout + p.stderr).strip()))
    return tree


def child(cases):
    """In the child process: python3 TEST --cases TREE WORK prints the cases as JSON."""
    if len(sys.argv) == 4 and sys.argv[1] == "--cases":
        sys.dont_write_bytecode = True
        out = [dict(name=n, want=bool(w), got=bool(g), detail=str(d)) for n, w, g, d in cases(sys.argv[2], sys.argv[3])]
        print("CASES " + json.dumps(out))
        sys.exit(0)


def run_cases(test_file, tree, work):
    os.makedirs(work, exist_ok=True)
    p = subprocess.run([sys.executable, os.path.abspath(test_file), "--cases", tree, work], capture_output=True, text=True)
    line = [x for x in p.stdout.splitlines() if x.startswith("CASES ")]
    if p.returncode != 0 or len(line) != 1:
        return None, "the cases did not run (exit %d): %s" % (p.returncode, (p.stdout + p.stderr)[-600:])
    return {c["name"]: c for c in json.loads(line[0][len("CASES "):])}, None


def run(test_file, cases, planted, cases_dir=CASES):
    """planted: [(patch, [names of the cases whose verdict it must reverse])], the patches in
    cases_dir (tests/cases/limits unless given: the extremes' tests name tests/cases/extremes)."""
    child(cases)
    work = work_dir(test_file)
    check = Checks()
    got, why = run_cases(test_file, TOP, os.path.join(work, "product"))
    check.ok("the cases run on the product", got is not None, why or "")
    for name, c in (got or {}).items():
        check.ok("%s: %s" % (name, "passes" if c["want"] else "fails"), c["got"] == c["want"], c["detail"])
    for patch, names in planted:
        check.ok("%s names cases that exist" % patch, bool(names) and all(n in (got or {}) for n in names),
                 ", ".join(n for n in names if n not in (got or {})))
        w = os.path.join(work, "planted", patch[:-len(".patch")])
        os.makedirs(w)
        rev, why = run_cases(test_file, patched_tree(w, patch, cases_dir), os.path.join(w, "run"))
        if rev is None:
            check.ok("%s: the cases run on the patched copy" % patch, False, why)
            continue
        for n in names:
            c = rev.get(n)
            check.ok("%s reverses %s (%s there)" % (patch, n, "passes" if c and c["got"] else "fails"),
                     c is not None and c["got"] != c["want"], c["detail"] if c else "no such case")
    check.done()
