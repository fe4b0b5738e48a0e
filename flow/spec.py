#!/usr/bin/env python3
"""docs/specification.md, read: its tables, and the values the code uses held against them.

usage: spec.py check [--spec F] [--build B]   exit 1 naming every constant of the code (sim/levels.py,
                                              the bias cell's window, sim/liberty.py and the Liberty
                                              headers, flow/sta/demux.tcl, the Makefiles' corner
                                              lists, the kit's ITF, the cells, views and damage
                                              classes) that differs from the specification's table
       spec.py table SECTION [--spec F]       one section's tables as JSON

The specification is the one place a limit is stated with its reason; the code keeps its own
constants (they are read by every bench) and this check fails when the two disagree. A table
or row the check needs and does not find is a failure, never a pass.
"""
import argparse
import glob
import json
import os
import re
import subprocess
import sys

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(TOP, "docs", "specification.md")
NUM = re.compile(r"-?\d+(?:\.\d+)?")


class SpecError(Exception):
    pass


def tables(path):
    """{section: [table, ...]}, a table a list of {header: cell} rows, in the page's order."""
    try:
        text = open(path).read()
    except OSError as e:
        raise SpecError(f"cannot read the specification {path}: {e}")
    out, sec, head = {}, None, None
    for line in text.splitlines():
        if line.startswith("## "):
            sec, head = line[3:].strip(), None
            out[sec] = []
        elif sec and line.startswith("|"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if head is None:
                head = cells
                out[sec].append([])
            elif set("".join(cells)) <= set("-: "):
                continue
            elif len(cells) != len(head):
                raise SpecError(f"section {sec}: a row of {len(cells)} cells under a header of {len(head)}: {line}")
            else:
                out[sec][-1].append(dict(zip(head, cells)))
        else:
            head = None
    return out


def table(spec, section, key, index=0):
    """The rows of a section's table keyed by its column `key`; a missing table is an error."""
    if section not in spec:
        raise SpecError(f"the specification has no section {section!r}")
    if len(spec[section]) <= index:
        raise SpecError(f"section {section!r} has no table {index + 1}")
    rows = spec[section][index]
    if not rows or key not in rows[0]:
        raise SpecError(f"section {section!r}: table {index + 1} has no column {key!r}")
    return {r[key]: r for r in rows}


def numbers(text):
    return [float(x) for x in NUM.findall(text)]


def flat(v):
    if isinstance(v, dict):
        return [x for k in sorted(v) for x in flat(v[k])]
    if isinstance(v, (list, tuple)):
        return [x for y in v for x in flat(y)]
    return [v]


def same_numbers(stated, value, scale=1.0):
    """The numbers a table cell states equal the constant's (flattened), in order."""
    want = [float(x) * scale for x in flat(value) if isinstance(x, (int, float))]
    got = numbers(stated)
    return len(want) == len(got) and all(abs(a - b) <= 1e-9 * max(1.0, abs(a)) for a, b in zip(want, got))


def make_var(name):
    r = subprocess.run(["make", "-s", "--no-print-directory", "-C", TOP, f"print-{name}"],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise SpecError(f"make print-{name} failed: {r.stderr.strip().splitlines()[-1:] or r.returncode}")
    return r.stdout.split()


def code_values():
    """What the code uses, read from the code itself."""
    sys.path.insert(0, os.path.join(TOP, "sim"))
    sys.path.insert(0, os.path.join(TOP, "flow"))
    import levels as L
    import cells
    import liberty
    import damage_suite
    bias = cells.with_role("bias")
    sta = open(os.path.join(TOP, "flow", "sta", "demux.tcl")).read()
    sta_vals = {}
    for cmd in ("set_clock_transition", "set_input_transition", "set_load"):
        m = re.search(r"^%s (\S+) " % cmd, sta, re.M)
        sta_vals[cmd] = float(m.group(1)) if m else None
    return dict(levels=L, bias=cells.load(bias).BENCH if bias else None, liberty=liberty, sta=sta_vals,
                clocks=sdc_clocks(), derates=derates(), period=sta_period(), ck=ck_clock(sta), rules=bench_rules(),
                damage=dict(damage_suite.CLASSES), cells=cells.names(),
                sim_corners=make_var("SIM_CORNERS"), rc_corners=make_var("RC_CORNERS"),
                rc_ci_corners=make_var("RC_CI_CORNERS"), em=em_values())


def em_values():
    """The electromigration check's constants: its corners (flow/em.mk), the states' stimulus
    (sim/em_currents.py) and the mesh and floor (flow/em_check.py, flow/em_ports.py), each read
    from its file's assignment (the check's modules need scipy, which this Python may lack)."""
    out = {"EM_CORNERS": make_var("EM_CORNERS")}
    for f, names in (("sim/em_currents.py", ("ORDER", "MIN_VECTORS", "HOLD_PS")),
                     ("flow/em_check.py", ("MAX_TILE_UM",)), ("flow/em_ports.py", ("I_FLOOR",))):
        text = open(os.path.join(TOP, f)).read()
        for n in names:
            m = re.search(r"^%s = ([-+0-9.eE]+)\b" % n, text, re.M)
            out[n] = float(m.group(1)) if m else None
    return out


GEN_CLOCK = re.compile(r"^create_generated_clock -name (\S+) -source \[get_(port|pin)s (\S+)\]"
                       r"(?: -master_clock (\S+))? (?:-divide_by (\d+)|-edges \{([\d ]+)\}) \[get_pins (\S+)\]\s*$")


def sdc_clocks():
    """Every generated clock of cells/*/*.sdc: {(clock, cell): (source, relation, pin)}; a
    create_generated_clock line that does not read is an error."""
    out = {}
    for f in sorted(glob.glob(os.path.join(TOP, "cells", "*", "*.sdc"))):
        cell = os.path.splitext(os.path.basename(f))[0]
        for line in open(f):
            if not line.startswith("create_"):
                continue
            m = GEN_CLOCK.match(line)
            if not m:
                raise SpecError(f"{os.path.relpath(f, TOP)}: a clock line that does not read: {line.strip()}")
            name, kind, src, master, div, edges, pin = m.groups()
            source = f"{kind} {src}" + (f", master {master}" if master else "")
            rel = f"divide_by {div}" if div else "edges " + " ".join(edges.split())
            out[(name, cell)] = (source, rel, pin)
    return out


def derates():
    """Every set_timing_derate in the STA scripts and the SDC files."""
    tcl, sdc = glob.glob(os.path.join(TOP, "flow", "sta", "*.tcl")), glob.glob(os.path.join(TOP, "cells", "*", "*.sdc"))
    if not tcl or not sdc:   # no script to read is no proof that none derates
        raise SpecError("no STA script (flow/sta/*.tcl) or no SDC file (cells/*/*.sdc) to read the derates from")
    files = tcl + sdc
    return [f"{os.path.relpath(f, TOP)}: {line.strip()}" for f in sorted(files) for line in open(f)
            if re.match(r"\s*set_timing_derate\b", line)]


def sta_period():
    """The PERIOD (ps) tests/views/t_sta.sh times the composed cells at: one value, or None."""
    vals = set(re.findall(r"\bPERIOD=(\d+(?:\.\d+)?)", open(os.path.join(TOP, "tests", "views", "t_sta.sh")).read()))
    return float(vals.pop()) if len(vals) == 1 else None


def ck_clock(sta):
    """flow/sta/demux.tcl's full-rate clock: (period expression, waveform or 'default')."""
    m = re.search(r"^create_clock -name CK -period (\S+)( -waveform \{[^}]*\})? \[get_ports CK\]", sta, re.M)
    return (m.group(1), (m.group(2) or "").strip() or "default") if m else None


BENCH_SETS = {"sim/sim.mk": None, "flow/pex.mk": None, "flow/rc.mk": None, "sim/liberty.mk": None}


def bench_rules():
    """{file: (the netlist suffixes its bench (or characterisation) rules read, the --extraction
    values they pass)}: the first prerequisite of each rule writing a bench's exit code or a
    Liberty characterisation, and the --netlist a rule passes."""
    out = {}
    for f in BENCH_SETS:
        text = open(os.path.join(TOP, f)).read()
        nets = set()
        for m in re.finditer(r"^\$\((?:SIM_DIR|SIM_PEX_DIR|SIM_RC_DIR|LIB_DIR)\)/\S*(?:/rc|\.json): (\S+)", text, re.M):
            dep = m.group(1)
            if dep == "$(SIM_NETLISTS)":   # the schematic benches: the netlist the rule passes
                nets |= set(re.findall(r"--netlist \$\(NETLIST_DIR\)/\S*?(\.spice)\b", text))
            else:
                nets |= set(re.findall(r"(\.(?:pex\.|rc\.)?spice)$", dep))
        out[f] = (nets, set(re.findall(r"--extraction (\w+)", text)))
    return out


def lib_headers(lib_dir):
    """{file: {attribute: value}} of every committed Liberty's library-level attributes."""
    out = {}
    for f in sorted(glob.glob(os.path.join(lib_dir, "*.lib"))):
        attrs = {}
        for line in open(f):
            m = re.match(r"\s{2}(\w+) : ([^;]+);", line)
            if m:
                attrs.setdefault(m.group(1), m.group(2).strip())
            if line.startswith("  cell ("):
                break
        out[os.path.basename(f)] = attrs
    if not out:
        raise SpecError(f"no Liberty in {lib_dir}")
    return out


def check(spec_path, code, kit_itf_dir, lib_dir, views):
    """Every disagreement between the specification and the code, one line each."""
    spec = tables(spec_path)
    bad = []
    L = code["levels"]
    # supply and levels: each constant of sim/levels.py the table names
    sup = table(spec, "Supply and levels", "constant")
    for name, row in sup.items():
        if not hasattr(L, name):
            bad.append(f"Supply and levels: sim/levels.py has no {name}")
        elif not same_numbers(row["value"], getattr(L, name)):
            bad.append(f"Supply and levels: {name} is {getattr(L, name)!r} in sim/levels.py, {row['value']!r} here")
    for name in ("VEE", "VBIAS", "VCE_LIMIT", "SWING_50_MV", "SWING_IN", "D_CM", "CK_CM", "EYE_MIN_MV"):
        if name not in sup:
            bad.append(f"Supply and levels: no row for {name}")
    # the tail current's window: the bias cell's bench
    tail = table(spec, "Tail current", "constant")
    if code["bias"] is None:
        bad.append("Tail current: no cell with ROLE bias")
    else:
        for k in ("tail_mA", "tol"):
            if k not in tail:
                bad.append(f"Tail current: no row for {k}")
            elif not same_numbers(tail[k]["value"], code["bias"].get(k)):
                bad.append(f"Tail current: {k} is {code['bias'].get(k)!r} in the bias cell's BENCH, {tail[k]['value']!r} here")
    # corners: models, temperature, VEE factor, floors, and where each runs
    cor = table(spec, "Corners and extraction", "corner")
    lib_corners = list(code["liberty"].LIB_CORNERS)
    if list(cor) != list(L.CORNERS):
        bad.append(f"Corners and extraction: the corners {list(cor)} differ from sim/levels.py's {list(L.CORNERS)}")
    for k, row in cor.items():
        if k not in L.CORNERS:
            continue
        hbt, res, cap, temp, f, floors = L.CORNERS[k]
        if [w.strip() for w in row["models (HBT / RES / CAP)"].split("/")] != [hbt, res, cap]:
            bad.append(f"Corners and extraction: {k} models {row['models (HBT / RES / CAP)']!r}, sim/levels.py {hbt}/{res}/{cap}")
        if not same_numbers(row["temperature"], temp) or not same_numbers(row["VEE"], f) or row["rate floors"] != floors:
            bad.append(f"Corners and extraction: {k} {row['temperature']}, {row['VEE']}, floors {row['rate floors']}; "
                       f"sim/levels.py {temp} C, {f} x VEE, floors {floors}")
        runs = {"schematic": ("yes" if k in code["sim_corners"] else "-"),
                "C only": ("yes" if k in code["sim_corners"] else "-"),
                "RC": ("every cell in CI" if k in code["rc_ci_corners"] else
                       "sample in CI" if k in code["rc_corners"] else "-"),
                "Liberty": ("yes" if k in lib_corners else "-")}
        for col, want in runs.items():
            if row.get(col) != want:
                bad.append(f"Corners and extraction: {k} {col} says {row.get(col)!r}, the Makefiles and sim/liberty.py {want!r}")
    ext = table(spec, "Corners and extraction", "extraction", 1)
    itf = sorted(os.path.basename(p) for p in glob.glob(os.path.join(kit_itf_dir, "*.itf")))
    if "ITF" not in ext or ext["ITF"]["value"] != ", ".join(itf):
        bad.append(f"Corners and extraction: the kit's ITF files are {', '.join(itf) or 'none'}, "
                   f"the specification says {ext.get('ITF', {}).get('value')!r}")
    # Liberty and STA
    lib = table(spec, "Liberty and STA", "constant")
    lv = code["liberty"]
    pairs = {"LIB_CORNERS": (", ".join(lv.LIB_CORNERS), None), "SLEWS_PS": (None, lv.SLEWS_PS),
             "LOADS_FF": (None, lv.LOADS_FF), "PERIOD": (None, lv.PERIOD * 1e12),
             "CONSTRAINT_SLEWS_PS": (None, lv.CONSTRAINT_SLEWS_PS), "CK_TOP_PS": (None, lv.CK_TOP_PS),
             "setup/hold histories": (", ".join(lv.HISTORIES), None), "RES_PS": (None, lv.RES_PS),
             "MAX_TRANSITION_PS": (None, lv.MAX_TRANSITION_PS), "MAX_LOAD_FF": (None, lv.MAX_LOAD_FF)}
    for name, (words, nums) in pairs.items():
        if name not in lib:
            bad.append(f"Liberty and STA: no row for {name}")
        elif words is not None and lib[name]["value"] != words:
            bad.append(f"Liberty and STA: {name} is {words!r} in sim/liberty.py, {lib[name]['value']!r} here")
        elif nums is not None and not same_numbers(lib[name]["value"], nums):
            bad.append(f"Liberty and STA: {name} is {nums!r} in sim/liberty.py, {lib[name]['value']!r} here")
    heads = lib_headers(lib_dir)
    for name, attrs in (("default_max_transition", ("default_max_transition",)),
                        ("input_threshold_pct", ("input_threshold_pct_rise", "input_threshold_pct_fall",
                                                 "output_threshold_pct_rise", "output_threshold_pct_fall")),
                        ("slew_threshold_pct", ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"))):
        if name not in lib:
            bad.append(f"Liberty and STA: no row for {name}")
            continue
        for f, h in heads.items():
            vals = [float(h[a]) if a in h else None for a in attrs]
            if None in vals:
                bad.append(f"Liberty and STA: {f} states no {', '.join(a for a in attrs if a not in h)}")
            elif name == "slew_threshold_pct" and not same_numbers(lib[name]["value"], vals):
                bad.append(f"Liberty and STA: {f} slews {vals}, {lib[name]['value']!r} here")
            elif name != "slew_threshold_pct" and any(not same_numbers(lib[name]["value"], v) for v in vals):
                bad.append(f"Liberty and STA: {f} {attrs[0]} {vals}, {lib[name]['value']!r} here")
    for cmd, v in code["sta"].items():
        if cmd not in lib:
            bad.append(f"Liberty and STA: no row for {cmd}")
        elif v is None or not same_numbers(lib[cmd]["value"], v):
            bad.append(f"Liberty and STA: flow/sta/demux.tcl {cmd} {v}, {lib[cmd]['value']!r} here")
    # the full-rate clock, the derates and the generated clocks
    for name, want in (("CK period", code["period"]), ("CK waveform", None), ("derates", None)):
        if name not in lib:
            bad.append(f"Liberty and STA: no row for {name}")
    if "CK period" in lib and (code["period"] is None or not same_numbers(lib["CK period"]["value"], code["period"])
                               or not code["ck"] or code["ck"][0] != "$env(PERIOD)"):
        bad.append(f"Liberty and STA: tests/views/t_sta.sh times at PERIOD {code['period']} (flow/sta/demux.tcl: "
                   f"{code['ck']}), {lib['CK period']['value']!r} here")
    if "CK waveform" in lib and (not code["ck"] or lib["CK waveform"]["value"] != code["ck"][1]):
        bad.append(f"Liberty and STA: flow/sta/demux.tcl's CK waveform is {code['ck'] and code['ck'][1]!r}, "
                   f"{lib['CK waveform']['value']!r} here")
    if "derates" in lib and lib["derates"]["value"] != ("none" if not code["derates"] else "; ".join(code["derates"])):
        bad.append(f"Liberty and STA: derates here {lib['derates']['value']!r}, in the scripts: {code['derates'] or 'none'}")
    clk = {(r["clock"], r["cell"]): r for r in spec["Liberty and STA"][1]} if len(spec["Liberty and STA"]) > 1 else None
    if clk is None or (clk and "relation" not in next(iter(clk.values()))):
        bad.append("Liberty and STA: no table of the generated clocks")
    else:
        for key in sorted(set(clk) | set(code["clocks"])):
            if key not in code["clocks"]:
                bad.append(f"Liberty and STA: clock {key[0]} of {key[1]} is stated here and in no SDC")
            elif key not in clk:
                bad.append(f"Liberty and STA: clock {key[0]} of {key[1]} is in its SDC and not stated here")
            else:
                r, (src, rel, pin) = clk[key], code["clocks"][key]
                if (r["source"], r["relation"], r["pin"]) != (src, rel, pin):
                    bad.append(f"Liberty and STA: clock {key[0]} of {key[1]}: SDC {src}, {rel}, {pin}; here "
                               f"{r['source']}, {r['relation']}, {r['pin']}")
    # the netlist each bench set and the Liberty read, and at which corners
    sets = table(spec, "Corners and extraction", "set", 2)
    corner_var = {"SIM_CORNERS": code["sim_corners"], "RC_CORNERS": code["rc_corners"], "LIB_CORNERS": lib_corners}
    for f, (nets, exts) in code["rules"].items():
        row = next((r for r in sets.values() if r["file"] == f), None)
        if row is None:
            bad.append(f"Corners and extraction: no row for the bench set of {f}")
            continue
        if nets != {row["netlist"]}:
            bad.append(f"Corners and extraction: {f} reads {sorted(nets) or 'no netlist'}, {row['netlist']!r} here")
        if exts and exts != {row["extraction"]}:
            bad.append(f"Corners and extraction: {f} passes --extraction {sorted(exts)}, {row['extraction']!r} here")
        if not exts and row["extraction"] != {".pex.spice": "c", ".rc.spice": "rc", ".spice": "schematic"}.get(row["netlist"]):
            bad.append(f"Corners and extraction: {f} reads {row['netlist']}, which is not a {row['extraction']!r} netlist")
        if row["corners"] not in corner_var:
            bad.append(f"Corners and extraction: {row['set']} runs at {row['corners']!r}, no corner list of the code")
        elif f == "sim/liberty.mk" and row["corners"] != "LIB_CORNERS" or f in ("sim/sim.mk", "flow/pex.mk") and \
                row["corners"] != "SIM_CORNERS" or f == "flow/rc.mk" and row["corners"] != "RC_CORNERS":
            bad.append(f"Corners and extraction: {f} runs at its own corner list, {row['corners']!r} here")
    # electromigration: the check's corners and counts
    em = table(spec, "Electromigration", "constant")
    for name, value in code["em"].items():
        if name not in em:
            bad.append(f"Electromigration: no row for {name}")
        elif name == "EM_CORNERS":
            if [w.strip() for w in em[name]["value"].split(",")] != value:
                bad.append(f"Electromigration: EM_CORNERS is {value} in flow/em.mk, {em[name]['value']!r} here")
        elif value is None or not same_numbers(em[name]["value"], value, 1e9 if name == "I_FLOOR" else 1.0):
            bad.append(f"Electromigration: {name} is {value!r} in the code, {em[name]['value']!r} here")
    # cells: every cell of the library is one the specification promises
    promised = table(spec, "Cells", "cell")
    for c in code["cells"]:
        if c not in promised:
            bad.append(f"Cells: {c} is a cell of the library (cells/{c}/) the specification does not state")
    # views: each has a check of its own in flow/figures.py, and no check lacks its row
    vs = table(spec, "Views", "view")
    for v in sorted(set(vs) ^ set(views)):
        bad.append(f"Views: {v} is " + ("stated here with no check in flow/figures.py" if v in vs else
                                        "checked by flow/figures.py and not stated here"))
    # damage classes: the suite's, by the same name
    dmg = table(spec, "Damage classes", "class")
    for k, name in code["damage"].items():
        if k not in dmg or dmg[k]["damage"] != name:
            bad.append(f"Damage classes: the suite's class {k} ({name}) is stated here as {dmg.get(k, {}).get('damage')!r}")
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cmd", choices=("check", "table"))
    ap.add_argument("section", nargs="?")
    ap.add_argument("--spec", default=SPEC)
    ap.add_argument("--lib", default=os.path.join(TOP, "lib"), help="the Liberty files whose headers are held")
    ap.add_argument("--itf", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                                                  "parasitics", "itf"))
    a = ap.parse_args()
    try:
        if a.cmd == "table":
            spec = tables(a.spec)
            if a.section not in spec:
                raise SpecError(f"the specification has no section {a.section!r}")
            print(json.dumps(spec[a.section], indent=1))
            return
        if not os.path.isdir(a.itf):
            raise SpecError(f"no ITF folder {a.itf} (PDK_ROOT)")
        sys.path.insert(0, os.path.join(TOP, "flow"))
        import figures
        bad = check(a.spec, code_values(), a.itf, a.lib, figures.VIEWS)
    except (SpecError, OSError) as e:   # a file the check reads is missing: it cannot run
        sys.stderr.write(f"spec: {e}\n")
        sys.exit(2)
    if bad:
        sys.stderr.write("spec: the code differs from the specification:\n" + "".join(f"  {b}\n" for b in bad))
        sys.exit(1)
    print(f"spec: the code's constants, corners, Liberty, cells, views and damage classes follow {os.path.relpath(a.spec, TOP)}")


if __name__ == "__main__":
    main()
