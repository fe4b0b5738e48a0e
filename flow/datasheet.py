#!/usr/bin/env python3
"""One datasheet per cell, from what the build measured: docs/cells/<cell>.md and an index.

usage: datasheet.py --cells "A B ..." [--build B] --out DIR
Reads, per cell: its Verilog model's heading (the function), its CDL pins, the generator's
size line, every bench result of the extracted netlists (build/sim-pex, and any other
build/sim-*/ extraction the build wrote), the Liberty characterisation (build/lib/json) and
the kit's CMOS cell of the same function (flow/status.py). Writes nothing it did not read:
a figure the build has not measured is a dash. Plots (flow/plots.py, into DIR/img/): a DEMUX's
eye at its top rate and its rate sweep, a slice's bench transient where its extracted bench
kept a wave; each with axes, units, rate, corner and extraction. Needs matplotlib (.venv).
Writes nothing unless every page and plot was made.
"""
import argparse
import json
import os
import re
import sys

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(TOP, "flow"))
sys.path.insert(0, os.path.join(TOP, "sim"))
import levels as L  # noqa: E402
import verdict  # noqa: E402  (a bench's result held against its exit code)
import status  # noqa: E402
import cells as recipes  # noqa: E402  (a cell's bench kind)
import plots  # noqa: E402  (flow/plots.py)

RAILS = {"GND": "0 V, the positive rail", "VEE": f"{L.VEE} V, the negative supply",
         "VBIAS": f"{L.VBIAS} V, the tails' bias line (the bias reference)"}
# build/sim-pex and the other extracted-bench folders, and how each is named in the table
EXTRACTIONS = (("sim-pex", "C only"), ("sim-rc", "RC"))


def die(msg):
    sys.stderr.write(f"datasheet: {msg}\n")
    sys.exit(2)


def function_of(cell):
    lines = []
    for line in open(os.path.join(TOP, "cells", cell, f"{cell}.v")):
        if not line.startswith("//"):
            break
        lines.append(line[2:].strip())
    text = " ".join(lines)
    text = re.sub(r"^%s:\s*" % re.escape(cell), "", text)
    first = re.split(r"(?<!Fig)(?<=\.)\s(?=[A-Z(])", text, maxsplit=1)[0]
    return first or "-"


def pins_of(build, cell):
    for line in open(os.path.join(build, "netlist", f"{cell}.cdl")):
        t = line.split()
        if t and t[0].lower() == ".subckt" and t[1] == cell:
            return [p for p in t[2:] if "=" not in p]
    die(f"no .subckt {cell} in build/netlist/{cell}.cdl")


def pin_rows(pins):
    rows, done = [], set()
    for p in pins:
        if p in done:
            continue
        if p in RAILS:
            rows.append((p, "supply", RAILS[p]))
        elif p + "N" in pins:
            rows.append((f"{p} / {p}N", "differential pair", f"true / complement, {L.SWING_IN * 2000:.0f} mVp-p "
                         "differential at the CML level" if p not in ("CK", "CKD") else "true / complement clock"))
            done.add(p + "N")
        else:
            rows.append((p, "signal", "-"))
        done.add(p)
    return rows


def make_list(target):
    import subprocess
    return subprocess.run(["make", "-s", "--no-print-directory", "-C", TOP, target],
                          capture_output=True, text=True).stdout.split()


_RUNS = {}   # extraction folder -> the cell_corner runs make makes there


def results(build, cell):
    """[(extraction label, corner, figures, pass)] of every extracted bench make runs for the
    cell (`make list-sim-pex`, `make list-sim-rc-sample`): one that did not run, crashed or was
    stopped shows FAIL, never a gap, and no leftover of another run is read."""
    if not _RUNS:
        _RUNS.update({"sim-pex": make_list("list-sim-pex"), "sim-rc": make_list("list-sim-rc-sample")})
        for folder, runs in _RUNS.items():
            if not runs:
                sys.exit(f"datasheet: make names no bench run in {folder}")
    out = []
    for folder, label in EXTRACTIONS:
        for name in sorted(_RUNS[folder]):
            corner = name[len(cell) + 1:]
            if not name.startswith(cell + "_") or corner not in L.CORNERS:
                continue  # another cell's, or one whose name starts with this one's
            r, why = verdict.read_bench(os.path.join(build, folder, name), cell, corner)
            out.append((label, corner, {} if why else r.get("figures", {}), r["pass"]))
    return out


def plot_pngs(build, cell):
    """[(caption, file name, PNG bytes)] of the cell's plots from its extracted benches
    (build/sim-pex): a DEMUX's eye at its top rate at typ (the channel with the lowest eye
    there) and its eye height against rate at typ and wcs; another cell's typ bench
    transient when the bench kept its wave (func/wave.txt). A bench without a verdict of its
    own gives no plot and a line saying why; a garbled wave stops the datasheets."""
    folder, corners = "sim-pex", ("typ", "wcs")
    rs = {}
    for corner in corners:
        r, why = verdict.read_bench(os.path.join(build, folder, f"{cell}_{corner}"), cell, corner)
        rs[corner] = (None if why else r, why)
    typ, why = rs["typ"]
    out = []
    try:
        if recipes.load(cell).BENCH.get("kind") == "demux":
            if typ is None:
                return [(f"No eye diagram: the typ bench has no verdict ({why}).", None, None)]
            rate = typ["figures"].get("rate_max_eye_Gbps")
            if rate:
                ch = typ["eye_sweep"]["%g" % rate]["channels"]
                q = min(sorted(ch), key=lambda k: ch[k]["eye_height_mV"])
                out.append((f"Eye of {q} (the channel with the lowest eye) at {rate:g} Gb/s, the top rate at typ, "
                            f"{plots.extraction_label(typ['extraction'])}:", f"{cell}_eye.png",
                            plots.png_bytes(*plots.demux_eye(os.path.join(build, folder, f"{cell}_typ"), rate, q, typ))))
            else:
                out.append(("No eye diagram: no rate passes at typ.", None, None))
            done = [r for r, _ in rs.values() if r is not None]
            out.append((f"Eye height against bit rate ({', '.join(r['corner'] for r in done)}):", f"{cell}_sweep.png",
                        plots.png_bytes(*plots.sweep(cell, done))))
        elif typ is not None and os.path.exists(os.path.join(build, folder, f"{cell}_typ", "func", "wave.txt")):
            w = plots.read_wave(os.path.join(build, folder, f"{cell}_typ", "func", "wave.txt"), [])
            out.append((f"The typ bench's transient, {plots.extraction_label(typ['extraction'])}:",
                        f"{cell}_wave.png", plots.png_bytes(*plots.transient(
                            w, cell=cell, corner="typ", extraction=typ["extraction"]))))
    except plots.PlotError as e:
        die(f"{cell}: {e}")
    except (KeyError, TypeError) as e:
        die(f"{cell}: the typ bench's result lacks {e}")
    return out


def fmt(v, unit=""):
    return "-" if v is None else f"{v}{unit}"


def em_section(build, cell):
    """The cell's electromigration check (build/em/<cell>/em.json, flow/em_check.py): its worst
    ratio, per group, and its five worst items."""
    import em_table
    r, why = em_table.read(build, cell)
    lines = ["", "## Electromigration (DC current against the kit's limits)", ""]
    if why:
        return lines + [f"Not checked ({why})."]
    lim = r["limits"]
    lines += [f"Worst ratio **{r['ratio']:.3f}** (limit 1.0) over {len(r['states'])} input and stored states at "
              f"{', '.join(r['corners'])}, against {lim['source']} ({lim['lifetime_years']} years at "
              f"{lim['temperature_C']:g} C) and the devices' own ratings (`make em`, flow/em_check.py).", "",
              "| group | items | over the limit | worst ratio | worst item |", "|---|---|---|---|---|"]
    for label, key in (("own wiring (rails aside)", "wiring"), ("rails and straps", "rail"), ("devices", "device"),
                       ("the kit PCells' own metal and contacts (apart)", "pcell")):
        w = r["worst_" + key]
        lines.append(f"| {label} | {r['counts'][key]} | {r['over'][key]} | {'%.3f' % w['ratio'] if w else '-'} | "
                     f"{em_table.describe(w) if w else '-'} |")
    return lines


def datasheet(build, cell):
    gen = status.GEN.search(open(os.path.join(build, "cells", cell, "gen.txt")).read()) \
        if os.path.exists(os.path.join(build, "cells", cell, "gen.txt")) else None
    lines = [f"# {cell}", "", function_of(cell), "", f"![{cell}](img/{cell}.png)", ""]
    if gen:
        area = float(gen.group(3)) * float(gen.group(4))
        lines += [f"Size: {gen.group(1)} sites x {gen.group(2)} tracks ({gen.group(3)} x {gen.group(4)} um, "
                  f"{area:.1f} um2), {gen.group(5)} devices."]
    else:
        lines += ["Size: not laid out."]
    kit = status.kit_areas()
    cm = status.kit_cmos(cell)
    if cm and cm in kit:
        lines += ["", f"The kit's CMOS cell of the same function: {cm} ({kit[cm]:.1f} um2)."]
    lines += ["", "## Pins", "", "| pin | kind | level |", "|---|---|---|"]
    lines += [f"| {a} | {b} | {c} |" for a, b, c in pin_rows(pins_of(build, cell))]
    rs = results(build, cell)
    lines += ["", "## Measured (ngspice on the extracted netlist)", ""]
    if rs:
        lines += ["| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | "
                  "worst VCE V | bench |", "|---|---|---|---|---|---|---|---|---|"]
        for label, corner, f, ok in rs:
            i = f.get("i_vee_mA")
            pw = round(i * abs(L.VEE), 2) if i is not None else None
            lines.append(f"| {label} | {corner} | {fmt(i)} | {fmt(pw)} | {fmt(f.get('swing_diff_mVpp'))} | "
                         f"{fmt(f.get('t_in_to_q_ps'))} | {fmt(f.get('fmax_GHz'))} | {fmt(f.get('vce_max'))} | "
                         f"{'pass' if ok else 'FAIL'} |")
    else:
        lines += ["No extracted bench."]
    pngs = {}
    figs = plot_pngs(build, cell)
    if figs:
        lines += ["", "## Waveforms (ngspice on the extracted netlist)", ""]
        for caption, name, data in figs:
            lines += [caption, ""]
            if name:
                lines += [f"![{name[:-4]}](img/{name})", ""]
                pngs[name] = data
        lines.pop()
    lib = os.path.join(build, "lib", "json", f"{cell}_typ.json")
    if os.path.exists(lib):
        j = json.load(open(lib))
        caps = ", ".join(f"{k} {v} fF" for k, v in sorted(j.get("pin_cap_fF", {}).items()))
        lines += ["", "## Liberty (typ, RC-extracted)", "",
                  f"Input capacitance (each pin in its worse input state): {caps or '-'}."]
        cons = j.get("constraints") or {}
        if cons:
            sl = j["constraint_slews_ps"]
            m = len(sl) // 2

            def at(kind):
                return ", ".join(f"{e} {cons[kind][e]['worst'][m][m]} ps" for e in ("rise", "fall"))
            lines += [f"Setup {at('setup')}; hold {at('hold')} (data and clock transition {sl[m]:g} ps, the "
                      f"worse of the clock histories; tables over {', '.join(f'{x:g}' for x in sl)} ps in the Liberty)."]
        lim = j.get("limits") or {}
        if lim:
            lines += [f"Outputs: max_capacitance {lim['max_capacitance_fF']:g} fF per leg ({lim['bound']}), "
                      f"max_transition {lim['max_transition_ps']:g} ps."]
    lines += em_section(build, cell)
    lines += ["", f"Sources: `cells/{cell}/` (schematic, model, bench); views in `lib/`.", ""]
    return "\n".join(lines), pngs


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", required=True)
    ap.add_argument("--build", default=os.path.join(TOP, "build"))
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    cells = a.cells.split()
    for c in cells:
        for need in (os.path.join(TOP, "cells", c, f"{c}.v"), os.path.join(a.build, "netlist", f"{c}.cdl"),
                     os.path.join(a.build, "cells", c, "gen.txt")):
            if not os.path.exists(need):
                die(f"{c}: no {os.path.relpath(need, TOP)} (run make first)")
    pages = {c: datasheet(a.build, c) for c in cells}
    os.makedirs(a.out, exist_ok=True)
    index = ["# Cell datasheets", "", "Generated by `make datasheets` (flow/datasheet.py) from the build's measurements.",
             "", "| cell | function |", "|---|---|"]
    plots.write_all({os.path.join(a.out, "img", n): b for c in cells for n, b in pages[c][1].items()})
    for c in cells:
        text = pages[c][0]
        open(os.path.join(a.out, f"{c}.md.tmp"), "w").write(text)
        os.replace(os.path.join(a.out, f"{c}.md.tmp"), os.path.join(a.out, f"{c}.md"))
        index.append(f"| [{c}]({c}.md) | {function_of(c)} |")
    open(os.path.join(a.out, "README.md"), "w").write("\n".join(index) + "\n")
    print(f"datasheet: {len(cells)} cells -> {a.out}")


if __name__ == "__main__":
    main()
