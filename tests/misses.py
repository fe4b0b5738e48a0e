#!/usr/bin/env python3
"""The listed misses (tests/misses.json): failing test cases the tests still run, each a row of
the list of figures not yet met. Used by tests/lib.sh listed_miss and tests/testlib.py.

  misses.py listed FILE ID TEST         exit 0 when ID is listed for the test TEST (tests/<dir>/<name>)
  misses.py record DIR ID TEST FAILURE  write DIR/ID.json: this run found the case failing
"""
import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sim"))
import verdict  # noqa: E402  (written whole, then renamed)


def listed(path, mid, test):
    """None when mid is listed for test, else why not."""
    try:
        ms = json.load(open(path))["misses"]
        entry = [m for m in ms if m["id"] == mid]
    except (OSError, ValueError, KeyError, TypeError) as e:
        return f"cannot read the listed misses {path}: {e}"
    if not entry:
        return f"{mid} is not a listed miss ({path}): a failing case is listed there, or it fails the test"
    if entry[0].get("test") != test:
        return f"{mid} is listed for {entry[0].get('test')}, not {test}"
    return None


def record(folder, mid, test, failure):
    verdict.write_json(os.path.join(folder, mid + ".json"), {"id": mid, "test": test, "failure": failure})


def main():
    a = sys.argv[1:]
    if len(a) == 4 and a[0] == "listed":
        why = listed(a[1], a[2], a[3])
        if why:
            sys.exit(f"misses: {why}")
    elif len(a) == 5 and a[0] == "record":
        record(a[1], a[2], a[3], a[4])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main()
