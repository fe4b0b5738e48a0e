"""Shared by the Python tests: paths, and the test's own work folder, keyed by its path
(tests/run.sh gives it as TEST_WORK): two tests of one name in two folders never share one."""
import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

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

    def listed_miss(self, test_file, mid, ok, detail=""):
        """A listed failing case (tests/misses.json, as tests/lib.sh listed_miss): its failure is
        recorded for the list of figures not yet met and the test goes on; a case not listed
        for this test, or one that passes, fails the test."""
        import misses
        test = os.path.join("tests", os.path.relpath(os.path.abspath(test_file), os.path.join(TOP, "tests")))
        path = os.environ.get("MISSES_FILE") or os.path.join(TOP, "tests", "misses.json")
        folder = os.environ.get("MISS_DIR") or os.path.join(BUILD, "tests", "misses")
        why = misses.listed(path, mid, test)
        if why:
            self.ok(f"listed miss {mid}", False, why)
            return
        try:
            os.remove(os.path.join(folder, mid + ".json"))
        except FileNotFoundError:
            pass
        if ok:
            self.ok(f"listed miss {mid}", False, "it passes now: make it a check and take it out of " + path)
            return
        misses.record(folder, mid, test, str(detail).splitlines()[-1] if str(detail) else "failed")
        print(f"MISS (listed) {mid}: {detail}")

    def equal(self, what, got, want):
        self.ok(what, got == want, got)

    def done(self):
        import sys
        sys.exit(1 if self.fails else 0)
