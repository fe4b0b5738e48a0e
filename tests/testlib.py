"""Shared by the Python tests: paths, and the test's own work folder, keyed by its path
(tests/run.sh gives it as TEST_WORK): two tests of one name in two folders never share one."""
import os
import shutil

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(TOP, "build")


def work_dir(test_file):
    """A fresh, empty work folder for the test at test_file."""
    rel = os.path.relpath(os.path.abspath(test_file), os.path.join(TOP, "tests"))
    work = os.environ.get("TEST_WORK") or os.path.join(BUILD, "tests", "work", os.path.splitext(rel)[0])
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    return work


class Checks:
    """A test's assertions, each printed as ok or FAIL; done() exits 1 when any failed."""

    def __init__(self):
        self.fails = []

    def ok(self, what, ok, detail=""):
        print("%s %s%s" % ("ok  " if ok else "FAIL", what, (": %s" % (detail,)) if detail != "" else ""))
        if not ok:
            self.fails.append(what)

    def equal(self, what, got, want):
        self.ok(what, got == want, got)

    def done(self):
        import sys
        sys.exit(1 if self.fails else 0)
