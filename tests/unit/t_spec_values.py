#!/usr/bin/env python3
"""The specification and the code agree (flow/spec.py check): the constants of sim/levels.py,
the bias cell's current window, the corners and where each runs, the kit's ITF, the Liberty's
grid and header, the OpenSTA constraints, the electromigration check's corners and counts, the
cells, views and damage classes. Each kind of
table is changed in a copy of docs/specification.md (a value, one number of several, a row
dropped, a word) and the check must fail naming it; a Liberty header and a kit ITF folder
that differ from the page fail it too; a missing page, section or a garbled row stops it
(exit 2), never passes."""
import glob
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import TOP, Checks, work_dir  # noqa: E402

WORK = work_dir(__file__)
SPEC = os.path.join(TOP, "docs", "specification.md")
ITF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "parasitics", "itf")
TEXT = open(SPEC).read()
c = Checks()
# the composed cells timed by OpenSTA, from their SDC files: the 1:2 DEMUX and the 1:4
D12, D14 = sorted(os.path.splitext(os.path.basename(p))[0] for p in glob.glob(os.path.join(TOP, "cells", "*", "*.sdc")))


def run(spec=SPEC, lib=os.path.join(TOP, "lib"), itf=ITF):
    r = subprocess.run([sys.executable, os.path.join(TOP, "flow", "spec.py"), "check", "--spec", spec,
                        "--lib", lib, "--itf", itf], capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def planted(name, old, new):
    """A copy of the specification with old replaced by new (exactly once)."""
    c.ok(f"{name}: the text to change is in the page once", TEXT.count(old) == 1, old)
    p = os.path.join(WORK, name + ".md")
    open(p, "w").write(TEXT.replace(old, new))
    return p


rc, out = run()
c.ok("the specification and the code agree", rc == 0, out.strip().splitlines()[-1] if out.strip() else rc)

# each kind of disagreement: (name, old text, new text, words the failure must name)
CASES = [
    ("vee", "| VEE | -2.7 V |", "| VEE | -2.8 V |", "VEE"),
    ("swing-high", "| SWING_50_MV | 340..460 mVp-p |", "| SWING_50_MV | 340..470 mVp-p |", "SWING_50_MV"),
    ("swing-low", "| SWING_50_MV | 340..460 mVp-p |", "| SWING_50_MV | 330..460 mVp-p |", "SWING_50_MV"),
    ("vce-dropped", "| VCE_LIMIT | 1.60 V |", "| VCE_LIMT | 1.60 V |", "VCE_LIMIT"),
    ("tail-tol", "| tol | 0.15 |", "| tol | 0.20 |", "tol"),
    ("tail-current", "| tail_mA | 2.0 mA |", "| tail_mA | 2.2 mA |", "tail_mA"),
    ("corner-temperature", "| slow | hbt_wcs / res_wcs / cap_wcs | 125 C |", "| slow | hbt_wcs / res_wcs / cap_wcs | 120 C |", "slow"),
    ("corner-vee", "| typ_vh | hbt_typ / res_typ / cap_typ | 27 C | 1.05 x VEE |", "| typ_vh | hbt_typ / res_typ / cap_typ | 27 C | 1.04 x VEE |", "typ_vh"),
    ("corner-model", "| fast | hbt_bcs / res_bcs / cap_bcs |", "| fast | hbt_bcs / res_typ / cap_bcs |", "fast"),
    ("corner-rc-ci", "| every cell in CI | yes |\n| wcs", "| sample in CI | yes |\n| wcs", "typ RC"),
    ("corner-liberty", "| 1.00 x VEE | typ | - | - | sample in CI | yes |", "| 1.00 x VEE | typ | - | - | sample in CI | - |", "fast Liberty"),
    ("itf", "| sg13g2_typ.itf |", "| sg13g2_typ.itf, sg13g2_extra.itf |", "ITF"),
    ("slews", "| SLEWS_PS | 4.0, 6.0, 10.0, 16.0, 25.0 ps |", "| SLEWS_PS | 4.0, 6.0, 10.0, 16.0, 30.0 ps |", "SLEWS_PS"),
    ("loads", "| LOADS_FF | 2.0, 4.0, 10.0, 18.0, 30.0 fF |", "| LOADS_FF | 2.0, 4.0, 10.0, 18.0 fF |", "LOADS_FF"),
    ("period", "| PERIOD | 100 ps |", "| PERIOD | 50 ps |", "PERIOD"),
    ("lib-corners", "| LIB_CORNERS | typ, fast, slow |", "| LIB_CORNERS | typ, slow, fast |", "LIB_CORNERS"),
    ("max-transition", "| default_max_transition | 50.0 ps |", "| default_max_transition | 40.0 ps |", "default_max_transition"),
    ("slew-thresholds", "| slew_threshold_pct | 20..80 % |", "| slew_threshold_pct | 10..90 % |", "slew"),
    ("sta-load", "| set_load | 10 fF |", "| set_load | 20 fF |", "set_load"),
    ("sta-clock", "| set_clock_transition | 10 ps |", "| set_clock_transition | 5 ps |", "set_clock_transition"),
    ("cell-dropped", "| ecl_tap | substrate tap | the substrate tie of a row |\n", "", "ecl_tap"),
    ("view-dropped", "| cdl | every laid-out cell in lib/urchin_slices.cdl | the block's LVS |\n", "", "cdl"),
    ("view-unchecked", "| gds |", "| planted-view | a view | no check |\n| gds |", "planted-view"),
    ("damage-renamed", "| c | inputs swapped |", "| c | outputs swapped |", "class c"),
    ("damage-h-renamed", "| h | W/L past tolerance |", "| h | W/L off |", "class h"),
    ("damage-i-renamed", "| i | ports swapped |", "| i | pins swapped |", "class i"),
    ("sdc-period", "| CK period | 100 ps |", "| CK period | 50 ps |", "PERIOD"),
    ("sdc-waveform", "| CK waveform | default |", "| CK waveform | {0 30} |", "waveform"),
    ("derate", "| derates | none |", "| derates | 0.95 late |", "derates"),
    ("sdc-divide", f"| CKD | {D12} | port CK | divide_by 2 | xt/Q |", f"| CKD | {D12} | port CK | divide_by 4 | xt/Q |", f"CKD of {D12}"),
    ("sdc-edges", "| edges 2 4 6 | xv2/Q |", "| edges 1 3 5 | xv2/Q |", f"CKD of {D14}"),
    ("sdc-source", f"| CKH | {D14} | port CK |", f"| CKH | {D14} | port CKN |", f"CKH of {D14}"),
    ("sdc-dropped", f"| CKH | {D14} | port CK | divide_by 2 | xv1/Q |", f"| CKX | {D14} | port CK | divide_by 2 | xv1/Q |", f"CKH of {D14}"),
    ("pair-rc-extraction", "| RC benches | flow/rc.mk | .rc.spice | rc |", "| RC benches | flow/rc.mk | .rc.spice | c |", "flow/rc.mk"),
    ("pair-liberty-netlist", "| Liberty | sim/liberty.mk | .rc.spice |", "| Liberty | sim/liberty.mk | .pex.spice |", "sim/liberty.mk"),
    ("liberty-histories", "| setup/hold histories | long, running |", "| setup/hold histories | long |", "setup/hold histories"),
    ("liberty-top-clock", "| CK_TOP_PS | 25 ps |", "| CK_TOP_PS | 50 ps |", "CK_TOP_PS"),
    ("liberty-max-load", "| MAX_LOAD_FF | 30.0 fF |", "| MAX_LOAD_FF | 18.0 fF |", "MAX_LOAD_FF"),
    ("em-corners", "| EM_CORNERS | typ, slow |", "| EM_CORNERS | typ |", "EM_CORNERS"),
    ("em-hold", "| HOLD_PS | 300 ps |", "| HOLD_PS | 200 ps |", "HOLD_PS"),
    ("em-order", "| ORDER | 3 |", "| ORDER | 2 |", "ORDER"),
    ("em-tile", "| MAX_TILE_UM | 0.5 um |", "| MAX_TILE_UM | 1.0 um |", "MAX_TILE_UM"),
    ("em-floor", "| I_FLOOR | 1 nA |", "| I_FLOOR | 10 nA |", "I_FLOOR"),
    ("em-vectors-dropped", "| MIN_VECTORS | 32 |", "| MIN_VECTOR | 32 |", "MIN_VECTORS"),
    ("pair-c-corners", "| C-only benches | flow/pex.mk | .pex.spice | c | SIM_CORNERS |", "| C-only benches | flow/pex.mk | .pex.spice | c | RC_CORNERS |", "flow/pex.mk"),
]
for name, old, new, word in CASES:
    rc, out = run(planted(name, old, new))
    c.ok(f"{name}: the check fails naming {word}", rc == 1 and word in out, out.strip().splitlines()[-1] if out.strip() else rc)

# the other side of the comparison: the kit's ITF folder and a Liberty header
itf = os.path.join(WORK, "itf")
shutil.copytree(ITF, itf)
open(os.path.join(itf, "sg13g2_extra.itf"), "w").write("planted\n")
rc, out = run(itf=itf)
c.ok("a kit with another ITF fails naming it", rc == 1 and "sg13g2_extra.itf" in out, out.strip().splitlines()[-1])
lib = os.path.join(WORK, "lib")
os.makedirs(lib)
for f in sorted(os.listdir(os.path.join(TOP, "lib"))):
    if f.endswith(".lib"):
        s = open(os.path.join(TOP, "lib", f)).read()
        if "typ" in f:
            c.ok("the typ Liberty states its rise input threshold once", s.count("input_threshold_pct_rise : 50;") == 1)
            s = s.replace("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 40;")
        open(os.path.join(lib, f), "w").write(s)
rc, out = run(lib=lib)
c.ok("a Liberty with another threshold fails naming it", rc == 1 and "input_threshold_pct" in out, out.strip().splitlines()[-1])

# the code's side in copies of the project: a derate added to the STA script, a generated
# clock's ratio changed in an SDC, the period the STA test times at changed
def project_copy(name):
    """A copy of the project's sources under the work folder, the build beside it (a link)."""
    t = os.path.join(WORK, name)
    os.makedirs(t)
    for d in ("Makefile", "flow", "sim", "cells", "tech", "tests", "lib", "docs"):
        src = os.path.join(TOP, d)
        if os.path.isdir(src):
            shutil.copytree(src, os.path.join(t, d), symlinks=True)
        else:
            shutil.copy2(src, os.path.join(t, d))
    os.symlink(os.path.join(TOP, "build"), os.path.join(t, "build"))
    return t


def tree_copy(name, path, old, new):
    t = project_copy(name)
    f = os.path.join(t, path)
    text = open(f).read()
    c.ok(f"{name}: the text to change is in {path} once", text.count(old) == 1, old)
    open(f, "w").write(text.replace(old, new))
    r = subprocess.run([sys.executable, os.path.join(t, "flow", "spec.py"), "check", "--itf", ITF],
                       capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


STA_RUN = 'PERIOD=100 CELL=$cell NETLIST=$net SDC=$sdc sta -no_init -exit "$STA/demux.tcl" > "$out"'
for name, path, old, new, word in (
        ("code-derate", "flow/sta/demux.tcl", "set_propagated_clock [all_clocks]\n",
         "set_propagated_clock [all_clocks]\nset_timing_derate -late 1.05\n", "set_timing_derate"),
        ("code-divide", f"cells/{D12}/{D12}.sdc", "-divide_by 2", "-divide_by 4", "divide_by 4"),
        ("code-period", "tests/views/t_sta.sh", STA_RUN, STA_RUN.replace("PERIOD=100", "PERIOD=50"), "PERIOD")):
    rc, out = tree_copy(name, path, old, new)
    c.ok(f"{name}: a copy of the project with {path} changed fails naming {word}", rc == 1 and word in out,
         out.strip().splitlines()[-1] if out.strip() else rc)
# a copy without the STA script (nothing to read the derates, the clock or the period from)
# and one without the Makefile of a bench set: the check cannot run, exit 2, never "none"
for name, path in (("no-sta-script", "flow/sta/demux.tcl"), ("no-rc-rules", "flow/rc.mk")):
    t = project_copy(name)
    os.remove(os.path.join(t, path))
    r = subprocess.run([sys.executable, os.path.join(t, "flow", "spec.py"), "check", "--itf", ITF], capture_output=True, text=True)
    c.ok(f"{name}: a copy of the project without {path}: exit 2, one line", r.returncode == 2 and
         len(r.stderr.strip().splitlines()) == 1, (r.stdout + r.stderr).strip()[-200:])

# a check that cannot run fails: no page, no section, a garbled row, no Liberty
for name, spec, kw in (("no page", os.path.join(WORK, "none.md"), {}),
                       ("no section", planted("no-section", "## Tail current\n", "## Tail currents\n"), {}),
                       ("garbled row", planted("garbled", "| VBIAS | -1.57 V |", "| VBIAS | -1.57 V | | |"), {}),
                       ("no Liberty", SPEC, {"lib": os.path.join(WORK, "nolib")}),
                       ("no ITF folder", SPEC, {"itf": os.path.join(WORK, "noitf")})):
    rc, out = run(spec, **kw)
    c.ok(f"{name}: stops with exit 2 and one line", rc == 2 and len(out.strip().splitlines()) == 1, out.strip())
c.done()
