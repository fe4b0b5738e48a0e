#!/usr/bin/env python3
"""A cell's story is its folder: no file outside cells/ (the generated lib/, reports/, docs/
and the README aside) names a given cell in more than 3 places; the engines learn about the
cells from their recipes (sim/cells.py). A copy of a file with a cell named four times is
caught (the check can fail)."""
import os, re, subprocess, sys

TOP = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SKIP = ("cells/", "lib/", "reports/", "docs/")
LIMIT = 3


def overuse(files, cells):
    bad = []
    for f in files:
        try:
            text = open(os.path.join(TOP, f) if not os.path.isabs(f) else f, errors="replace").read()
        except (OSError, IsADirectoryError):
            continue
        for c in cells:
            n = len(re.findall(r"(?<![\w])%s(?![\w])" % re.escape(c), text))
            if n > LIMIT:
                bad.append("%s names %s %d times" % (f, c, n))
    return bad


def main():
    cells = sorted(d for d in os.listdir(os.path.join(TOP, "cells")) if os.path.isfile(os.path.join(TOP, "cells", d, "recipe.py")))
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=TOP,
                           capture_output=True, text=True).stdout.split()
    files = [f for f in files if not f.startswith(SKIP) and f != "README.md"]
    if len(cells) < 2 or len(files) < 20:
        print("FAIL the tree was not read (%d cells, %d files)" % (len(cells), len(files)))
        sys.exit(1)
    bad = overuse(files, cells)
    for b in bad:
        print("FAIL " + b)
    # the check can fail: a file naming a cell four times
    sys.path.insert(0, os.path.join(TOP, "tests"))
    from testlib import work_dir
    tmp = os.path.join(work_dir(__file__), "t_cell_names_case.txt")
    open(tmp, "w").write(" ".join([cells[0]] * (LIMIT + 1)) + "\n")
    if not overuse([tmp], cells):
        print("FAIL a file naming %s %d times passed" % (cells[0], LIMIT + 1))
        bad.append("self-test")
    if not bad:
        print("ok   %d files outside cells/ name each of the %d cells at most %d times; a file naming one %d times "
              "is caught" % (len(files), len(cells), LIMIT, LIMIT + 1))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
