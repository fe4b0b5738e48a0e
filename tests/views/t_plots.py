#!/usr/bin/env python3
"""The plots (flow/plots.py, drawn by `make report` and `make datasheets`):
  labels       an eye, a rate sweep and a transient of small synthetic waves carry axis labels
               with units, and a title and PNG text (Title, Description) naming the rate, the
               corner (its model sections and temperature, from sim/levels.py) and the extraction;
  bad_wave     a garbled, cut or missing wave: one line on stderr, exit 2, no PNG (nor .tmp);
  report_bad   `make report`'s script on a copy of the extracted benches whose last DEMUX's
               waves are garbled: one line, exit 2, and nothing written (no report, no PNG);
  determinism  the same data drawn in two processes gives the same bytes;
  build        every PNG of the build's report and datasheets and of the committed datasheets
               carries that text and is 640 x 360, and each PNG the report names is there.
Each check is also run on a damaged input and must fail there: the plotting code patched in a
copy (tests/cases/plots/*.patch: no y label, no corner in the title, no PNG text, a rate axis
without its unit, a reader that skips garbled rows, a date stamp, a report that writes each
picture as soon as it is drawn) or a build PNG with its text stripped.
Runs under .venv/bin/python (make installs matplotlib there); started by another Python it
starts itself again there."""
import glob
import io
import json
import math
import os
import random
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
import testlib  # noqa: E402

TOP, BUILD = testlib.TOP, testlib.BUILD
VPY = os.path.join(TOP, ".venv", "bin", "python")
CASES = os.path.join(TOP, "tests", "cases", "plots")
sys.path.insert(0, os.path.join(TOP, "sim"))
import levels as L  # noqa: E402
import cells  # noqa: E402
# the DEMUX the synthetic benches are drawn as: the first of the library's (a label, and the
# cell whose recipe the report reads)
DEMUX = next(r.name for r in cells.recipes() if r.REPORT == "demux")


def corner_words(c):
    """What a title must say of corner c: its name, model sections and temperature."""
    hbt, res, _cap, temp = L.CORNERS[c][:4]
    return [c, hbt, res, "%g C" % temp]


# ------------------------------------------------------------------ synthetic input ---
def nrz(t, bits, tb, amp=0.2, tr=3e-12, delay=0.0):
    """A differential NRZ wave of bits at period tb, tanh edges."""
    out = []
    for x in t:
        k = int((x - delay) // tb)
        k = max(0, min(k, len(bits) - 1))
        prev = bits[k - 1] if k > 0 else bits[0]
        s = (x - delay) - k * tb
        a, b = (1 if prev else -1), (1 if bits[k] else -1)
        out.append(amp * (a + (b - a) * (1 + math.tanh((s - tr) / (tr / 3))) / 2))
    return out


def write_wave(path, cols):
    names = list(cols)
    with open(path, "w") as f:
        f.write(" ".join("%-14s" % n for n in names) + "\n")
        for row in zip(*[cols[n] for n in names]):
            f.write(" ".join("%.8e" % v for v in row) + "\n")


def demux_run(folder, rate=80.0):
    """A synthetic typ bench folder of the DEMUX DEMUX names: result.json with an eye sweep, and the wave of
    its top rate (eye_<rate>_0/wave.txt): Q1 and Q2, each one bit per 2 Tb."""
    tb = 1e-9 / rate
    rnd = random.Random(7)
    n = 62
    t = [k * 0.5e-12 for k in range(int(n * tb / 0.5e-12))]
    cols = {"time": t}
    for q, dl in (("Q1", 4e-12), ("Q2", 6e-12)):
        d = nrz(t, [rnd.randint(0, 1) for _ in range(n // 2 + 1)], 2 * tb, delay=dl)
        cols["v(%s)" % q] = [-0.2 + v / 2 for v in d]
        cols["v(%sN)" % q] = [-0.2 - v / 2 for v in d]
    os.makedirs(os.path.join(folder, "eye_%g_0" % rate))
    write_wave(os.path.join(folder, "eye_%g_0" % rate, "wave.txt"), cols)
    ch = {q: dict(bits=25, centre_ps=round(c, 2), decoded=True, eye_height_mV=h, eye_width_UI=0.9, eye_width_ps=20.0)
          for q, c, h in (("Q1", 4 + tb * 1e12 + 3, 380.0), ("Q2", 6 + tb * 1e12 + 3, 376.5))}
    bad = {q: dict(c, decoded=False, eye_height_mV=150.0) for q, c in ch.items()}
    sweep = {"%g" % g: dict(channels=ch, data_phase_Tb=0.0, lock="locked, delay 0.20 Tb", why=None)
             for g in (rate - 10, rate)}
    sweep["%g" % (rate + 5)] = dict(channels=bad, data_phase_Tb=0.0, lock="divided clock not locked", why=None)
    r = {"cell": DEMUX, "corner": "typ", "extraction": "c", "eye_sweep": sweep, "pass": True,
         "figures": dict(rate_max_eye_Gbps=rate), "checks": {"x": {"ok": True}}}
    with open(os.path.join(folder, "result.json"), "w") as f:
        json.dump(r, f)
    return r


def slice_wave():
    """A latch's bench wave: D, CK at 10 GHz, Q (differential pairs, V)."""
    t = [k * 1e-12 for k in range(1200)]
    ck = nrz(t, [k % 2 for k in range(24)], 50e-12)
    d = nrz(t, [1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0], 100e-12, delay=20e-12)
    q = nrz(t, [1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0], 100e-12, delay=60e-12)
    w = {"time": t}
    for p, v in (("D", d), ("CK", ck), ("Q", q)):
        w["v(%s)" % p] = [x / 2 for x in v]
        w["v(%sN)" % p] = [-x / 2 for x in v]
    return w


def png_text(data):
    from PIL import Image
    im = Image.open(io.BytesIO(data))
    im.load()
    return dict(im.text), im.size


# ------------------------------------------------------------------ the checks ---
# Each takes the folder holding the flow/ under test (TOP, or a patched copy) and a work
# folder, and returns its problems (empty: the check holds).
def load_plots(tree):
    sys.path.insert(0, os.path.join(tree, "flow"))
    import plots
    assert os.path.dirname(os.path.abspath(plots.__file__)) == os.path.join(tree, "flow"), plots.__file__
    return plots


def figure_problems(what, fig, meta, png, units, words):
    """Every axes' labels: the x label of the lowest one and every y label must carry a unit
    in parentheses (units: (x unit, y unit)); what the figure shows in words (its titles and
    legend) and the PNG's text (Title and Description) must each say every one of words."""
    out = []
    axes = fig.get_axes()
    if not axes:
        return ["%s: no axes" % what]
    xl = axes[-1].get_xlabel()
    if "(%s)" % units[0] not in xl:
        out.append("%s: x label %r has no (%s)" % (what, xl, units[0]))
    for ax in axes:
        if "(%s)" % units[1] not in ax.get_ylabel():
            out.append("%s: y label %r has no (%s)" % (what, ax.get_ylabel(), units[1]))
    shown = " ".join([ax.get_title() for ax in axes] +
                     [t.get_text() for ax in axes if ax.get_legend() for t in ax.get_legend().get_texts()])
    shown = shown.replace("\n", " ")
    text, size = png_text(png)
    said = "%s %s" % (text.get("Title", ""), text.get("Description", ""))
    for w in words:
        if w not in shown:
            out.append("%s: the title and legend %r do not say %r" % (what, shown, w))
        if w not in said:
            out.append("%s: the PNG's text %r does not say %r" % (what, said, w))
    if "Software" in text:
        out.append("%s: the PNG names the software that drew it" % what)
    if size != (640, 360):
        out.append("%s: %d x %d px, not 640 x 360" % ((what,) + size))
    return out


def check_labels(tree, work):
    plots = load_plots(tree)
    out = []
    run = os.path.join(work, DEMUX + "_typ")
    r = demux_run(run)
    fig, meta = plots.demux_eye(run, 80.0, "Q1")
    out += figure_problems("eye", fig, meta, plots.png_bytes(fig, meta), ("ps", "mV"),
                           [DEMUX, "Q1", "80 Gb/s", "C-only"] + corner_words("typ"))
    wcs = dict(r, corner="wcs", figures=dict(rate_max_eye_Gbps=70.0))
    wcs["eye_sweep"] = {g: s for g, s in r["eye_sweep"].items() if g != "80"}
    wcs["eye_sweep"]["80"] = r["eye_sweep"]["85"]
    fig, meta = plots.sweep(DEMUX, [r, wcs])
    out += figure_problems("rate sweep", fig, meta, plots.png_bytes(fig, meta), ("Gb/s", "mV"),
                           [DEMUX, "80 Gb/s", "70 Gb/s", "C-only"] + corner_words("typ") + corner_words("wcs"))
    fig, meta = plots.transient(slice_wave(), cell="ecl_dlatch_lo", corner="typ", extraction="c")
    out += figure_problems("transient", fig, meta, plots.png_bytes(fig, meta), ("ps", "mV"),
                           ["ecl_dlatch_lo", "10 GHz", "C-only"] + corner_words("typ"))
    return out


def garble(path, how):
    lines = open(path).read().splitlines(True)
    if how == "number":      # one value of a row in the middle is not a number
        v = lines[len(lines) // 2].split()
        v[1] = "0.1x3"
        lines[len(lines) // 2] = " ".join(v) + "\n"
    elif how == "cut":       # the file cut off in the middle of a row
        lines = lines[:len(lines) // 2] + [" ".join(lines[len(lines) // 2].split()[:2]) + "\n"]
    elif how == "header":    # the channel's vectors are not in it
        lines[0] = lines[0].replace("v(Q1N)", "v(X1N)")
    with open(path, "w") as f:
        f.writelines(lines)


def check_bad_wave(tree, work):
    out = []
    for how in ("number", "cut", "header", "missing"):
        run = os.path.join(work, how, DEMUX + "_typ")
        demux_run(run)
        wave = os.path.join(run, "eye_80_0", "wave.txt")
        if how == "missing":
            os.remove(wave)
        else:
            garble(wave, how)
        png = os.path.join(work, how, "eye.png")
        p = subprocess.run([VPY, os.path.join(tree, "flow", "plots.py"), "eye", "--run", run, "--rate", "80",
                            "--channel", "Q1", "--out", png], capture_output=True, text=True)
        err = p.stderr.strip().splitlines()
        if p.returncode != 2 or len(err) != 1 or os.path.exists(png) or os.path.exists(png + ".tmp"):
            out.append("a %s wave: exit %d, stderr %r, PNG %s" % (how, p.returncode, p.stderr[-300:],
                                                                  "written" if os.path.exists(png) else "none"))
        else:
            print("     (%s wave: %s)" % (how, err[0]))
    return out


def check_report_bad(tree, work):
    """The report on a copy of the build's extracted benches, the last DEMUX's waves garbled."""
    import cells
    demux = [r.name for r in cells.recipes() if r.REPORT == "demux"]
    if not demux:
        return ["no DEMUX cell to report on"]
    src = os.path.join(BUILD, "sim-pex")
    pex = os.path.join(work, "sim-pex")
    os.makedirs(pex)
    for run in sorted(os.listdir(src)):
        if run != demux[-1] + "_typ":
            os.symlink(os.path.join(src, run), os.path.join(pex, run))
            continue
        os.makedirs(os.path.join(pex, run))
        for x in sorted(os.listdir(os.path.join(src, run))):
            s = os.path.join(src, run, x)
            if os.path.isfile(os.path.join(s, "wave.txt")):
                os.makedirs(os.path.join(pex, run, x))
                shutil.copy(os.path.join(s, "wave.txt"), os.path.join(pex, run, x, "wave.txt"))
                garble(os.path.join(pex, run, x, "wave.txt"), "number")
            else:
                os.symlink(s, os.path.join(pex, run, x))
    rep = os.path.join(work, "report")
    p = subprocess.run([VPY, os.path.join(tree, "flow", "report_demux.py"), "--pex", pex, "--out",
                        os.path.join(rep, "demux_report.md"), "--png", rep, "--netlists", os.path.join(BUILD, "netlist")],
                       capture_output=True, text=True)
    err = p.stderr.strip().splitlines()
    left = sorted(os.listdir(rep)) if os.path.isdir(rep) else []
    if p.returncode != 2 or len(err) != 1 or left:
        return ["the report on garbled waves of %s: exit %d, stderr %r, left %s" % (demux[-1], p.returncode,
                                                                                     p.stderr[-300:], left[:4])]
    print("     (%s)" % err[0])
    return []


DRAW = r"""
import sys
sys.path[:0] = [sys.argv[1], sys.argv[2]]
import plots
fig, meta = plots.demux_eye(sys.argv[3], 80.0, "Q1")
sys.stdout.buffer.write(plots.png_bytes(fig, meta))
"""


def check_determinism(tree, work):
    run = os.path.join(work, DEMUX + "_typ")
    demux_run(run)
    got = []
    for _ in range(2):
        p = subprocess.run([VPY, "-c", DRAW, os.path.join(tree, "flow"), HERE, run], capture_output=True)
        if p.returncode != 0:
            return ["drawing failed: %s" % p.stderr.decode()[-300:]]
        got.append(p.stdout)
    if got[0] != got[1]:
        return ["two drawings of the same eye differ (%d and %d bytes)" % (len(got[0]), len(got[1]))]
    return []


def build_pngs():
    """The build's report and datasheet plots and the committed ones, and the problems of the
    report's references (a PNG it names that is not there)."""
    rep = os.path.join(BUILD, "report")
    md = os.path.join(rep, "demux_report.md")
    out = []
    if not os.path.isfile(md):
        return [], ["no %s (make report)" % md]
    named = sorted({w for line in open(md) for w in line.replace("|", " ").split() if w.endswith(".png")})
    out += ["the report names %s, not in %s" % (n, rep) for n in named if not os.path.isfile(os.path.join(rep, n))]
    pngs = [os.path.join(rep, n) for n in named]
    for d in (os.path.join(BUILD, "docs", "cells", "img"), os.path.join(TOP, "docs", "cells", "img")):
        pngs += sorted(p for k in ("eye", "sweep", "wave") for p in glob.glob(os.path.join(d, "*_%s.png" % k)))
    return pngs, out


def png_file_problems(paths):
    out = []
    if not paths:
        return ["no plot to check"]
    for p in paths:
        text, size = png_text(open(p, "rb").read())
        fields = dict(kv.split("=", 1) for kv in text.get("Description", "").split("; ") if "=" in kv)
        name = os.path.basename(p)[:-len(".png")]   # <cell>_<channel>_<rate>G or <cell>_eye, _sweep, _wave
        cell = name.split("_Q")[0] if "_Q" in name else name.rsplit("_", 1)[0]
        miss = [k for k in ("cell", "corner", "extraction") if not fields.get(k)]
        if not any(fields.get(k) for k in ("rate", "rate_Gbps")):
            miss.append("rate")
        if miss or cell not in text.get("Title", "") or fields.get("cell") != cell or size != (640, 360):
            out.append("%s: Title %r, Description %r (no %s), %d x %d px" % (p, text.get("Title"), text.get("Description"),
                                                                             ", ".join(miss) or "-", size[0], size[1]))
    return out


def check_build(tree, work):
    pngs, out = build_pngs()
    return out + png_file_problems(pngs)


CHECKS = {"labels": check_labels, "bad_wave": check_bad_wave, "report_bad": check_report_bad,
          "determinism": check_determinism, "build": check_build}
# each planted bug: (patch in tests/cases/plots, the check that must catch it)
PLANTED = [("no_ylabel.patch", "labels"), ("no_corner_in_title.patch", "labels"), ("no_png_text.patch", "labels"),
           ("sweep_rate_no_unit.patch", "labels"), ("lenient_wave.patch", "bad_wave"),
           ("date_stamp.patch", "determinism"), ("report_writes_early.patch", "report_bad")]


def patched_tree(work, patch):
    """A copy of flow/ with the patch applied (sim/ and cells/ linked, read only)."""
    tree = os.path.join(work, "tree")
    shutil.copytree(os.path.join(TOP, "flow"), os.path.join(tree, "flow"), ignore=shutil.ignore_patterns("__pycache__"))
    for d in ("sim", "cells"):
        os.symlink(os.path.join(TOP, d), os.path.join(tree, d))
    p = subprocess.run(["patch", "-s", "-p1", "-d", tree, "-i", os.path.join(CASES, patch)], capture_output=True, text=True)
    if p.returncode != 0:
        raise SystemExit("FAIL: %s does not apply: %s" % (patch, p.stdout + p.stderr))
    return tree


def run_check(name, tree, work):
    """One check in its own process (a patched flow/ is imported afresh): its problems."""
    p = subprocess.run([VPY, os.path.abspath(__file__), "--check", name, tree, work], capture_output=True, text=True)
    probs = [x[len("PROBLEM "):] for x in p.stdout.splitlines() if x.startswith("PROBLEM ")]
    if p.returncode not in (0, 1) or (p.returncode == 1) != bool(probs):
        probs.append("the check crashed (exit %d): %s" % (p.returncode, (p.stdout + p.stderr)[-400:]))
    sys.stdout.write("".join("     " + x + "\n" for x in p.stdout.splitlines() if x.startswith("     (")))
    return probs


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "--check":
        probs = CHECKS[sys.argv[2]](sys.argv[3], sys.argv[4])
        for x in probs:
            print("PROBLEM " + x)
        sys.exit(1 if probs else 0)
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        if not os.access(VPY, os.X_OK):
            print("FAIL: no %s with matplotlib (make report installs requirements-plot.txt)" % VPY)
            sys.exit(1)
        if os.path.realpath(sys.prefix) == os.path.realpath(os.path.join(TOP, ".venv")):
            print("FAIL: %s has no matplotlib (make report installs requirements-plot.txt)" % VPY)
            sys.exit(1)
        os.execv(VPY, [VPY] + sys.argv)
    work = testlib.work_dir(__file__)
    ck = testlib.Checks()
    for name in CHECKS:
        w = os.path.join(work, name)
        os.makedirs(w)
        probs = run_check(name, TOP, w)
        ck.ok("%s holds on the product" % name, not probs, "; ".join(probs))
    for patch, name in PLANTED:
        w = os.path.join(work, "planted", patch[:-6])
        os.makedirs(os.path.join(w, "run"))
        probs = run_check(name, patched_tree(w, patch), os.path.join(w, "run"))
        ck.ok("%s catches %s" % (name, patch), bool(probs), probs[0] if probs else "nothing found")
    # the build check on a damaged input: a build plot with its text stripped
    pngs, _ = build_pngs()
    if pngs:
        from PIL import Image
        bad = os.path.join(work, "stripped", os.path.basename(pngs[0]))
        os.makedirs(os.path.dirname(bad))
        Image.open(pngs[0]).save(bad)   # the pixels, without the PNG text
        probs = png_file_problems([bad])
        ck.ok("build catches a plot without its text", bool(probs), probs[0] if probs else "nothing found")
    else:
        ck.ok("build catches a plot without its text", False, "no build plot to damage")
    ck.done()


if __name__ == "__main__":
    main()
