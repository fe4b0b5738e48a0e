"""Synthetic inputs shared by the tests that judge a gate on made-up records and waveforms
(tests/unit/t_limits_*, t_one_bad_*, t_extremes_*): no build, no simulator."""
import io
import sys


def inline_script(code, args, name="<inline>"):
    """A test script's inline Python (python3 - ARGS <<'PY' ... PY) run as its shell runs it,
    in this process: (exit code, what it printed); an uncaught error exits 1 naming it."""
    argv, stdout = sys.argv, sys.stdout
    sys.argv, sys.stdout = ["-"] + list(args), io.StringIO()
    try:
        exec(compile(code, name, "exec"), {"__name__": "__main__"})
        rc = 0
    except SystemExit as e:
        rc = 0 if e.code is None else e.code if isinstance(e.code, int) else 1
    except Exception as e:  # noqa: BLE001 - python3 exits 1 on an uncaught error, naming it
        rc = 1
        print("%s: %s" % (type(e).__name__, e))
    finally:
        said = sys.stdout.getvalue()
        sys.argv, sys.stdout = argv, stdout
    return rc, said


def edge_wave(ts, v0, edges, tr):
    """Samples at ts of a level v0 that moves to each edges[i] = (time, level), linearly over tr
    centred on the time (the edges sorted, more than tr apart)."""
    out, j, cur = [], 0, v0
    for t in ts:
        while j < len(edges) and t >= edges[j][0] + tr / 2:
            cur = edges[j][1]
            j += 1
        if j < len(edges) and t > edges[j][0] - tr / 2:
            out.append(cur + (edges[j][1] - cur) * (t - (edges[j][0] - tr / 2)) / tr)
        else:
            out.append(cur)
    return out


def pwl(pts, ts):
    """A piecewise-linear wave through pts [(time, level)] sampled at ts (held past its ends)."""
    ys, j = [], 0
    for t in ts:
        while j < len(pts) - 2 and t > pts[j + 1][0]:
            j += 1
        (t0, y0), (t1, y1) = pts[j], pts[j + 1]
        ys.append(y0 if t <= t0 else y1 if t >= t1 else y0 + (y1 - y0) * (t - t0) / (t1 - t0))
    return ys
