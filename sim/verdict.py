"""Verdict files that are their own run's (standard library only).

A check writes its verdict once, at its end, atomically (a temporary file renamed over the
name): a reader never sees half a file. The file is removed before the run starts (by the
make rule and by the writer), so a run that crashes or is stopped leaves none, and the
reader then says FAIL with the reason, never the previous run's result. Make keeps a
bench's exit code beside its result (<run dir>/rc); the reader holds the two against each
other: an exit code other than 0 (pass) or 1 (a check failed), a missing or unreadable code,
or a code that disagrees with the result is a FAIL.

  read_bench(dir, cell, corner)   a bench's result.json as its verdict
  read_drc(path, cell)            a drc.json (flow/drc.py, flow/drc_batch.py)
  read_lvs(path, cell)            an lvs.json (flow/lvs.py)
Each returns (record, why): why is None when the record is a readable verdict of this
run; else the record is a FAIL that says why.
"""
import json
import os

RC_FILE = "rc"          # the bench's exit code, written by the make rule that ran it
RESULT_FILE = "result.json"


def write_json(path, obj):
    """Write obj as JSON to path atomically: a temporary file in the same folder, then renamed."""
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    tmp = "%s.tmp.%d" % (path, os.getpid())
    with open(tmp, "w") as f:
        json.dump(obj, f, indent=1, sort_keys=True)
        f.write("\n")
        f.flush()
        os.fsync(f.fileno())
    os.replace(tmp, path)


def remove(*paths):
    """Remove earlier verdicts before a run: what a crash leaves behind is then nothing."""
    for p in paths:
        try:
            os.remove(p)
        except FileNotFoundError:
            pass


def read_json(path):
    """(object, None), or (None, why) when the file is missing or not JSON."""
    try:
        with open(path) as f:
            return json.load(f), None
    except FileNotFoundError:
        return None, "no %s (not run, crashed or stopped)" % os.path.basename(path)
    except (OSError, ValueError) as e:
        return None, "%s is unreadable (%s)" % (os.path.basename(path), str(e).splitlines()[0][:80])


def read_rc(path):
    """(exit code, None), or (None, why) when the file is missing or not one whole number."""
    try:
        text = open(path).read()
    except FileNotFoundError:
        return None, "no exit code recorded (%s: not run, crashed or stopped)" % os.path.basename(path)
    except OSError as e:
        return None, "exit code unreadable (%s)" % e
    try:
        return int(text.strip()), None
    except ValueError:
        return None, "exit code unreadable (%r)" % text[:20]


def failed(why, base=None):
    """A FAIL record that says why (keeping what a readable record held, for the table)."""
    r = dict(base or {})
    r.setdefault("checks", {})
    r.setdefault("figures", {})
    r["pass"] = False
    r["verdict_error"] = why
    return r


def read_bench(run_dir, cell=None, corner=None, need_rc=True):
    """A bench's verdict: result.json of its run folder, held against the exit code make
    recorded there (need_rc False for a run whose exit code its caller read itself)."""
    r, why = read_json(os.path.join(run_dir, RESULT_FILE))
    if r is not None and not isinstance(r, dict):
        r, why = None, "%s is not a bench result" % RESULT_FILE
    if r is not None:
        checks = r.get("checks")
        if not isinstance(r.get("pass"), bool) or not isinstance(checks, dict) or not checks:
            return failed("%s holds no verdict or no check" % RESULT_FILE, r), "garbled"
        if not all(isinstance(c, dict) and isinstance(c.get("ok"), bool) for c in checks.values()):
            return failed("%s holds a check without a verdict" % RESULT_FILE, r), "garbled"
        if r["pass"] != all(c["ok"] for c in checks.values()):
            return failed("%s: its verdict disagrees with its checks" % RESULT_FILE, r), "garbled"
        for key, want in (("cell", cell), ("corner", corner)):
            if want is not None and r.get(key) != want:
                return failed("%s is %s %r's, not %r's" % (RESULT_FILE, key, r.get(key), want), r), "foreign"
    if need_rc:
        rc, rc_why = read_rc(os.path.join(run_dir, RC_FILE))
        if rc is None:
            return failed(rc_why, r), rc_why
        if rc not in (0, 1):
            why = "the bench exited %d (crashed, stopped or could not run)" % rc
            return failed(why, r), why
        if r is not None and r["pass"] != (rc == 0):
            why = "exit code %d disagrees with %s (%s)" % (rc, RESULT_FILE, "PASS" if r["pass"] else "FAIL")
            return failed(why, r), why
    if r is None:
        return failed(why), why
    return r, None


def _read_tool(path, cell, valid, what, empty):
    """A tool's verdict file: (record, None) when it reads and valid(record) holds and it is
    cell's; else (empty + the reason, why)."""
    r, why = read_json(path)
    if r is not None:
        try:
            ok = isinstance(r, dict) and valid(r)
        except (KeyError, TypeError):
            ok = False
        if not ok:
            why = "%s is garbled (%s)" % (os.path.basename(path), what)
        elif cell is not None and r.get("cell") != cell:
            why = "%s is %r's, not %r's" % (os.path.basename(path), r.get("cell"), cell)
    if why:
        return dict(empty, cell=cell, verdict_error=why), why
    return r, None


def read_drc(path, cell=None):
    """A drc.json: {cell, errors, by_rule, deck}, errors the sum of by_rule."""
    return _read_tool(path, cell, lambda r: isinstance(r["errors"], int) and isinstance(r["by_rule"], dict)
                      and r["errors"] == sum(r["by_rule"].values()) and r["errors"] >= 0,
                      "errors and by_rule disagree or are missing", {"errors": None, "by_rule": {}})


def read_lvs(path, cell=None):
    """An lvs.json: {cell, result PASS|FAIL, problems}, PASS exactly when there is no problem."""
    r, why = _read_tool(path, cell, lambda r: r["result"] in ("PASS", "FAIL") and isinstance(r["problems"], list)
                        and (r["result"] == "PASS") == (not r["problems"]),
                        "result and problems disagree or are missing", {"result": "FAIL"})
    if why:
        r["problems"] = [why]
    return r, why
