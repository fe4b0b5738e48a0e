#!/usr/bin/env python3
"""Plots of the extracted benches (matplotlib, Agg): eye diagrams, the DEMUX rate sweep and
a slice's transient, each with its axes and units and a title naming the cell, the rate,
the corner and the extraction; the same words go into the PNG's Title and Description, so a
reader (or a test) can tell what a picture shows without its page. The bytes are fixed by
the input: fixed size and dpi, no software or date stamp. flow/report_demux.py and
flow/datasheet.py call it; run alone it draws one eye:

  flow/plots.py eye --run build/sim-pex/ecl_demux12_typ --rate 80 --channel Q1 --out eye.png

Bad input (a missing or garbled wave or result) is one line on stderr, exit 2, and no PNG:
every figure is rendered to bytes first and written whole (.tmp, then renamed).
Needs matplotlib: `make` installs requirements-plot.txt into .venv (run with .venv/bin/python)."""
import argparse
import io
import json
import math
import os
import sys

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(TOP, "sim"))
import levels as L  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure
except ImportError as e:   # the plots need the venv's matplotlib (make installs it)
    sys.stderr.write("plots: %s: run with %s (make installs requirements-plot.txt there)\n"
                     % (e, os.path.join(TOP, ".venv", "bin", "python")))
    sys.exit(2)

SIZE_IN, DPI = (6.4, 3.6), 100          # 640 x 360 px
# what the netlist under a bench is, as sim/run.py records it in result.json ("extraction",
# read from the netlist's header): the words a picture gives it
EXTRACTION = {"schematic": "schematic netlist", "c": "C-only extraction (kpex)", "rc": "RC extraction (kpex capacitance, flow/rc_netlist.py resistance)"}


class PlotError(Exception):
    """Bad input: one line, said by the caller before it exits non-zero."""


def corner_label(corner):
    """typ -> 'typ (hbt_typ / res_typ, 27 C)', from sim/levels.py CORNERS."""
    if corner not in L.CORNERS:
        raise PlotError("unknown corner %r (sim/levels.py CORNERS)" % corner)
    hbt, res, _cap, temp, vf = L.CORNERS[corner][:5]
    v = "" if vf == 1.0 else ", VEE x %g" % vf
    return "%s (%s / %s, %g C%s)" % (corner, hbt, res, temp, v)


def extraction_label(code):
    if code not in EXTRACTION:
        raise PlotError("unknown extraction %r in the bench's result" % (code,))
    return EXTRACTION[code]


def read_result(run_dir):
    """A bench's result.json: a dict with cell, corner and extraction, else PlotError."""
    path = os.path.join(run_dir, "result.json")
    try:
        with open(path) as f:
            r = json.load(f)
    except (OSError, ValueError) as e:
        raise PlotError("%s: %s" % (path, str(e).splitlines()[0] if str(e) else type(e).__name__))
    if not isinstance(r, dict) or not all(isinstance(r.get(k), str) for k in ("cell", "corner", "extraction")):
        raise PlotError("%s: no cell, corner or extraction" % path)
    return r


def read_wave(path, need, min_rows=10):
    """ngspice wrdata (sim/bench_core.py read_wrdata's format: a header of names, then
    columns), read strictly: every row whole and numeric, time rising, the vectors `need`
    present, at least min_rows rows. {name: [values]} or PlotError."""
    try:
        with open(path) as f:
            head = f.readline().split()
            if not head or head[0] != "time":
                raise PlotError("%s: no wrdata header (want 'time ...')" % path)
            missing = [n for n in need if n not in head]
            if missing:
                raise PlotError("%s: no vector %s" % (path, ", ".join(missing)))
            cols = [[] for _ in head]
            for k, line in enumerate(f, 2):
                v = line.split()
                if not v:
                    continue
                if len(v) != len(head):
                    raise PlotError("%s line %d: %d values, the header names %d" % (path, k, len(v), len(head)))
                try:
                    x = [float(s) for s in v]
                except ValueError:
                    raise PlotError("%s line %d: not a number" % (path, k))
                if not all(math.isfinite(a) for a in x):
                    raise PlotError("%s line %d: not a finite number" % (path, k))
                for c, a in zip(cols, x):
                    c.append(a)
    except OSError as e:
        raise PlotError("%s: %s" % (path, e.strerror or e))
    t = cols[0]
    if len(t) < min_rows:
        raise PlotError("%s: %d rows, want at least %d" % (path, len(t), min_rows))
    if any(b < a for a, b in zip(t, t[1:])):
        raise PlotError("%s: time does not rise" % path)
    return dict(zip(head, cols))


def diff(w, p):
    """Differential voltage p - pN (V)."""
    return [a - b for a, b in zip(w["v(%s)" % p], w["v(%sN)" % p])]


def _figure():
    return Figure(figsize=SIZE_IN, dpi=DPI)


def _meta(title, **fields):
    """PNG text: the title, and the fields as 'key=value; ...' in a fixed order."""
    return {"Title": title, "Description": "; ".join("%s=%s" % (k, fields[k]) for k in sorted(fields))}


def png_bytes(fig, meta):
    """The figure as PNG bytes: fixed size and dpi, no software stamp, meta as PNG text."""
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=DPI, metadata=dict(meta, Software=None))
    return buf.getvalue()


def write_all(pngs):
    """Write {path: bytes}, each whole (.tmp, then renamed)."""
    for path in sorted(pngs):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        with open(path + ".tmp", "wb") as f:
            f.write(pngs[path])
        os.replace(path + ".tmp", path)


def _ylim_mV(vals, floor=300.0):
    m = max((abs(v) for v in vals), default=0.0) * 1e3
    return max(floor, 50.0 * math.ceil(m * 1.1 / 50.0))   # a margin: no trace on the frame


def eye(t, d, ui, after, *, cell, channel, rate_gbps, corner, extraction, centre=None, height_mV=None,
        width_ps=None):
    """Eye diagram of d (differential output, V): the traces after `after` (s) folded over two
    unit intervals `ui` (s); the sampling point at the eye centre (centre, s, modulo ui) with
    the least eye height a rate passes with (sim/levels.py EYE_MIN_MV). (Figure, PNG meta)."""
    if len(t) != len(d) or len(t) < 2 or ui <= 0:
        raise PlotError("eye of %s %s: no waveform" % (cell, channel))
    title = "%s %s eye, %g Gb/s, %s, %s" % (cell, channel, rate_gbps, corner_label(corner),
                                            extraction_label(extraction))
    fig = _figure()
    ax = fig.add_axes((0.11, 0.14, 0.86, 0.74))
    span = 2 * ui
    xs, ys, keep = [], [], []
    for i in range(len(t)):   # one polyline, broken (NaN) where the trace wraps round 2 UI
        if t[i] < after:
            continue
        x = (t[i] % span) * 1e12
        if xs and x < xs[-1]:
            xs.append(float("nan"))
            ys.append(float("nan"))
        xs.append(x)
        ys.append(d[i] * 1e3)
        keep.append(d[i])
    if not keep:
        raise PlotError("eye of %s %s: nothing after settling (%g ps)" % (cell, channel, after * 1e12))
    ax.plot(xs, ys, color="#1f5fa8", linewidth=0.6, alpha=0.6)
    ax.axhline(0.0, color="0.6", linewidth=0.5)
    lim = _ylim_mV(keep)
    if centre is not None:
        for c in (centre, centre + ui):
            cx = (c % span) * 1e12
            ax.axvline(cx, color="#c03030", linestyle="--", linewidth=0.8)
            ax.plot([cx, cx], [-L.EYE_MIN_MV / 2, L.EYE_MIN_MV / 2], color="#c03030", linewidth=3.0)
        ax.plot([], [], color="#c03030", linewidth=3.0,
                label="eye centre; least height a rate passes with, %g mV" % L.EYE_MIN_MV)
    if height_mV is not None:
        ax.plot([], [], " ", label="eye %g mV high, %g ps wide" % (height_mV, width_ps))
    if centre is not None or height_mV is not None:
        ax.legend(loc="lower right", fontsize=7, framealpha=0.85)
    ax.set_xlim(0, span * 1e12)
    ax.set_ylim(-lim, lim)
    ax.set_xlabel("time (ps), two unit intervals of %g ps" % round(ui * 1e12, 2))
    ax.set_ylabel("differential output (mV)")
    ax.set_title(title, fontsize=8.5)
    ax.grid(True, linewidth=0.3, color="0.85")
    return fig, _meta(title, kind="eye", cell=cell, channel=channel, rate_Gbps="%g" % rate_gbps,
                      corner=corner_label(corner), extraction=extraction_label(extraction))


def sweep_points(r):
    """[(rate Gb/s, least eye height mV over the channels, passes)] of a DEMUX result's
    eye_sweep, a rate passing as the bench judges it (sim/bench_demux.py eye_run): divided
    clock locked, every channel decoded with at least EYE_BITS bits and an eye of at least
    EYE_MIN_MV. The highest rate with every rate below it passing must be the bench's
    rate_max_eye_Gbps, else PlotError (the plot would not show what the verdict says)."""
    sw = r.get("eye_sweep")
    if not isinstance(sw, dict) or not sw:
        raise PlotError("%s %s: no eye_sweep in the result" % (r.get("cell"), r.get("corner")))
    pts = []
    try:
        for g in sorted(sw, key=float):
            s = sw[g]
            ch = s.get("channels") or {}
            hs = [c.get("eye_height_mV", 0.0) if "eye_height_mV" in c else 0.0 for c in ch.values()]
            ok = (bool(ch) and s.get("why") is None and str(s.get("lock") or "").startswith("locked") and
                  all(c.get("decoded") and c.get("bits", 0) >= L.EYE_BITS and c.get("eye_height_mV", 0) >= L.EYE_MIN_MV
                      for c in ch.values()))
            pts.append((float(g), min(hs) if hs else 0.0, ok))
    except (AttributeError, TypeError, ValueError):
        raise PlotError("%s %s: eye_sweep garbled" % (r.get("cell"), r.get("corner")))
    top = 0.0
    for g, _h, ok in pts:
        if not ok:
            break
        top = g
    said = (r.get("figures") or {}).get("rate_max_eye_Gbps")
    if said is None or float(said) != top:
        raise PlotError("%s %s: the sweep's highest passing rate is %g Gb/s, the result says %s"
                        % (r.get("cell"), r.get("corner"), top, said))
    return pts, top


def sweep(cell, results):
    """Eye height (the least over the channels) against bit rate, one line per corner,
    passing rates filled, failing ones crossed, the EYE_MIN_MV line. results: [result.json
    dicts] of one cell, one per corner, on one extraction. (Figure, PNG meta)."""
    if not results:
        raise PlotError("rate sweep of %s: no result" % cell)
    for r in results:
        corner_label(r["corner"])   # an unknown corner is bad input
    ext = {r["extraction"] for r in results}
    if len(ext) != 1:
        raise PlotError("rate sweep of %s: results of several extractions %s" % (cell, sorted(ext)))
    ext = extraction_label(ext.pop())
    title = "%s eye height vs bit rate, %s" % (cell, ext)
    fig = _figure()
    ax = fig.add_axes((0.1, 0.14, 0.87, 0.74))
    colours = ("#1f5fa8", "#d07000", "#2a8a2a", "#8a2a8a")
    tops, ymax = [], L.EYE_MIN_MV
    for k, r in enumerate(sorted(results, key=lambda r: list(L.CORNERS).index(r["corner"]))):
        pts, top = sweep_points(r)
        col = colours[k % len(colours)]
        ax.plot([p[0] for p in pts], [p[1] for p in pts], color=col, linewidth=1.0,
                label="%s: highest passing rate %g Gb/s" % (corner_label(r["corner"]), top))
        ax.plot([p[0] for p in pts if p[2]], [p[1] for p in pts if p[2]], "o", color=col, markersize=4)
        ax.plot([p[0] for p in pts if not p[2]], [p[1] for p in pts if not p[2]], "x", color="#c03030",
                markersize=7, markeredgewidth=1.6)
        tops.append("%s %g Gb/s" % (r["corner"], top))
        ymax = max([ymax] + [p[1] for p in pts])
    ax.plot([], [], "o", color="0.3", markersize=4, label="passes")
    ax.plot([], [], "x", color="#c03030", markersize=7, markeredgewidth=1.6, label="fails (not locked, bits wrong, or eye too low)")
    ax.axhline(L.EYE_MIN_MV, color="#c03030", linestyle="--", linewidth=0.8,
               label="least eye height a rate passes with, %g mV" % L.EYE_MIN_MV)
    ax.set_ylim(0, 50.0 * math.ceil(ymax * 1.05 / 50.0))
    ax.set_xlabel("bit rate (Gb/s)")
    ax.set_ylabel("eye height at eye centre (mV)")
    ax.set_title(title, fontsize=8.5)
    ax.grid(True, linewidth=0.3, color="0.85")
    ax.legend(loc="lower left", bbox_to_anchor=(0.0, 0.12), fontsize=7, framealpha=0.85)
    return fig, _meta(title, kind="rate sweep", cell=cell, rate_Gbps="highest passing: " + ", ".join(tops),
                      corner=", ".join(corner_label(r["corner"]) for r in results), extraction=ext)


def clock_rate(t, x, after=0.0):
    """Frequency (Hz) of a clock x: the median period between its rising zero crossings."""
    up = [t[i - 1] + (t[i] - t[i - 1]) * (-x[i - 1]) / (x[i] - x[i - 1])
          for i in range(1, len(t)) if t[i] >= after and x[i - 1] < 0 <= x[i] and x[i] != x[i - 1]]
    per = sorted(b - a for a, b in zip(up, up[1:]))
    return 1.0 / per[len(per) // 2] if per else None


def pairs_of(w):
    """The differential pairs p / pN of a wave's top-level vectors, in the header's order."""
    names = [k[2:-1] for k in w if k.startswith("v(") and "." not in k]
    return [p for p in names if p + "N" in names]


def transient(w, *, cell, corner, extraction, bench="func"):
    """A slice's bench transient: each differential pair (inputs, then outputs, in the bench's
    own order) in mV against time in ps, on one time axis; the title gives the clock's
    frequency (or the shortest input bit) measured from the wave. (Figure, PNG meta)."""
    pairs = pairs_of(w)
    if len(pairs) < 2:
        raise PlotError("%s %s: fewer than two differential pairs in the wave" % (cell, bench))
    t = w["time"]
    if "CK" in pairs:
        f = clock_rate(t, diff(w, "CK"))
        if not f:
            raise PlotError("%s %s: CK does not toggle" % (cell, bench))
        rate = "CK %g GHz" % round(f / 1e9, 2)
        rate_meta = rate
    else:
        x = diff(w, pairs[0])
        cr = [t[i] for i in range(1, len(t)) if (x[i - 1] < 0) != (x[i] < 0)]
        gaps = [b - a for a, b in zip(cr, cr[1:]) if b - a > 0]
        if not gaps:
            raise PlotError("%s %s: %s does not switch" % (cell, bench, pairs[0]))
        bit = min(gaps)
        rate = "%s at %g Gb/s (shortest bit %g ps)" % (pairs[0], round(1e-9 / bit, 1), round(bit * 1e12, 1))
        rate_meta = "%g Gb/s" % round(1e-9 / bit, 1)
    title = "%s %s bench, %s, %s, %s" % (cell, bench, rate, corner_label(corner), extraction_label(extraction))
    fig = _figure()
    n = len(pairs)
    top, bottom, left, width = 0.86, 0.13, 0.12, 0.85
    h = (top - bottom) / n
    axes = []
    for k, p in enumerate(pairs):
        ax = fig.add_axes((left, top - (k + 1) * h + 0.01, width, h - 0.02), sharex=axes[0] if axes else None)
        v = [a * 1e3 for a in diff(w, p)]
        ax.plot([x * 1e12 for x in t], v, color="#1f5fa8", linewidth=0.8)
        lim = _ylim_mV([a / 1e3 for a in v], floor=100.0)
        ax.set_ylim(-lim, lim)
        ax.set_ylabel("%s-%sN\n(mV)" % (p, p), fontsize=7)
        ax.tick_params(labelsize=7)
        ax.axhline(0.0, color="0.6", linewidth=0.4)
        ax.grid(True, linewidth=0.3, color="0.85")
        if k < n - 1:
            ax.tick_params(labelbottom=False)
        axes.append(ax)
    axes[-1].set_xlim(t[0] * 1e12, t[-1] * 1e12)
    axes[-1].set_xlabel("time (ps)")
    axes[0].set_title("%s %s bench, %s\n%s, %s" % (cell, bench, rate, corner_label(corner), extraction_label(extraction)),
                      fontsize=8)
    return fig, _meta(title, kind="transient", cell=cell, rate=rate_meta, corner=corner_label(corner),
                      extraction=extraction_label(extraction), signals=" ".join(pairs))


def demux_eye(run_dir, rate, channel, r=None, w=None):
    """(Figure, meta) of one DEMUX channel's eye at `rate` Gb/s from its bench folder
    run_dir (<cell>_<corner>): the run at the phase the sweep kept (eye_<rate>_<phase>),
    the traces after the bench's own settling (sim/bench_demux.py eye_run), the eye centre
    and its height and width as the bench measured them. r, w: its result and that run's
    wave, when the caller has read them."""
    import cells   # sim/cells.py: the recipe's channels
    r = r or read_result(run_dir)
    cell, corner = r["cell"], r["corner"]
    s = (r.get("eye_sweep") or {}).get("%g" % rate)
    if not isinstance(s, dict):
        raise PlotError("%s %s: no eye at %g Gb/s in the sweep" % (cell, corner, rate))
    chans = sorted(cells.load(cell).BENCH["order"])
    if channel not in chans:
        raise PlotError("%s has no channel %s (%s)" % (cell, channel, " ".join(chans)))
    phase = s.get("data_phase_Tb") or 0.0
    run = os.path.join(run_dir, "eye_%g_%g" % (rate, phase))
    if not os.path.isdir(run) and rate * 1e9 == L.RATE_DEMUX and phase == 0.0:
        run = os.path.join(run_dir, "prbs")   # the 10 Gb/s PRBS7 check's run stands for that rate
    if w is None:
        w = read_wave(os.path.join(run, "wave.txt"), ["v(%s)" % channel, "v(%sN)" % channel])
    n = len(chans)
    tb = 1e-9 / rate
    after = max(L.EYE_SETTLE_BITS, 6 * n) * tb
    c = (s.get("channels") or {}).get(channel) or {}
    centre = c["centre_ps"] * 1e-12 if "centre_ps" in c else None
    return eye(w["time"], diff(w, channel), n * tb, after, cell=cell, channel=channel, rate_gbps=rate,
               corner=corner, extraction=r["extraction"], centre=centre, height_mV=c.get("eye_height_mV"),
               width_ps=c.get("eye_width_ps"))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    e = sub.add_parser("eye", help="one DEMUX channel's eye")
    e.add_argument("--run", required=True, help="the bench folder, e.g. build/sim-pex/ecl_demux12_typ")
    e.add_argument("--rate", type=float, required=True, help="Gb/s")
    e.add_argument("--channel", required=True)
    e.add_argument("--out", required=True)
    s = sub.add_parser("sweep", help="a DEMUX's eye height against rate")
    s.add_argument("--runs", nargs="+", required=True, help="bench folders of one cell, one per corner")
    s.add_argument("--out", required=True)
    t = sub.add_parser("transient", help="a slice's bench transient")
    t.add_argument("--run", required=True, help="the bench folder, e.g. build/sim-pex/ecl_dlatch_lo_typ")
    t.add_argument("--out", required=True)
    a = ap.parse_args()
    try:
        if a.what == "eye":
            fig, meta = demux_eye(a.run, a.rate, a.channel)
        elif a.what == "sweep":
            rs = [read_result(x) for x in a.runs]
            if len({r["cell"] for r in rs}) != 1:
                raise PlotError("the runs are of several cells")
            fig, meta = sweep(rs[0]["cell"], rs)
        else:
            r = read_result(a.run)
            w = read_wave(os.path.join(a.run, "func", "wave.txt"), [])
            fig, meta = transient(w, cell=r["cell"], corner=r["corner"], extraction=r["extraction"])
        write_all({a.out: png_bytes(fig, meta)})
    except PlotError as err:
        sys.stderr.write("plots: %s\n" % err)
        sys.exit(2)
    print("plots: %s" % a.out)


if __name__ == "__main__":
    main()
