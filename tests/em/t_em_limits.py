#!/usr/bin/env python3
"""flow/em_limits.py: the kit's current limits read from its process specification (section
2.15) and its PCell technology file, every row or none.

- From the kit's own PDF: every metal, cut and contact of the stack has its limit; each thin
  row's current equals the wide row's density at the width where one hands over to the other
  (the specification's table is continuous there: a relation the file does not state, so a
  misread number breaks it); the heading's 11 years at 105 C; npn13G2's ICmax; rppd's Imax per
  um of width.
- Garbled copies of the specification's text (--text) stop it with one line and exit 2 and
  leave no file: a row removed, a number garbled, the heading's temperature removed, the
  section's end removed, the ICmax row removed, a width range that does not meet its wide row.
"""
import json
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
TOP = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(TOP, "tests"))
from testlib import Checks, work_dir  # noqa: E402

WORK = work_dir(__file__)
C = Checks()
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
TOOL = os.path.join(TOP, "flow", "em_limits.py")


def run(out, text=None):
    cmd = [sys.executable, TOOL, out] + (["--text", text] if text else [])
    p = subprocess.run(cmd, capture_output=True, text=True)
    return p.returncode, p.stderr.strip()


out = os.path.join(WORK, "em_limits.json")
rc, err = run(out)
C.ok("the kit's limits are read", rc == 0 and os.path.isfile(out), err)
lim = json.load(open(out)) if rc == 0 else {"metals": {}, "cuts": {}, "devices": {}}
metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
cuts = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
C.ok("every metal has a wide row", all("mA_per_um" in lim["metals"].get(m, {}) for m in metals), sorted(lim["metals"]))
C.ok("every cut has its limit per cut", all(lim["cuts"].get(c, {}).get("mA_per_cut", 0) > 0 for c in cuts), sorted(lim["cuts"]))
for m in metals[:5]:
    r = lim["metals"].get(m, {})
    C.ok(f"{m}: the thin row's current is the wide row's at the hand-over width",
         "thin_mA" in r and abs(r["thin_mA"] - r["mA_per_um"] * r["thin_to_um"]) < 1e-9, r)
C.ok("TopMetal1 and TopMetal2 have no thin row", all("thin_mA" not in lim["metals"].get(m, {}) for m in metals[5:]))
C.ok("11 years at 105 C", lim.get("lifetime_years") == 11 and lim.get("temperature_C") == 105.0,
     (lim.get("lifetime_years"), lim.get("temperature_C")))
C.ok("npn13G2 ICmax per emitter is read", lim["devices"].get("npn13G2", {}).get("ic_max_mA_per_emitter", 0) > 0, lim["devices"])
tech = json.load(open(os.path.join(KIT, "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")))["techParams"]
C.ok("rppd Imax per um is the PCell's rppdG2_ipspec (A/m) in mA/um",
     abs(lim["devices"].get("rppd", {}).get("i_max_mA_per_um", 0) - float(tech["rppdG2_ipspec"]) * 1e-3) < 1e-12, lim["devices"])

# the specification's text, garbled copy by copy
p = subprocess.run(["pdftotext", "-layout", os.path.join(KIT, "libs.doc/doc/SG13G2_os_process_spec.pdf"), "-"],
                   capture_output=True, text=True)
text = p.stdout
C.ok("pdftotext reads the kit's specification", p.returncode == 0 and "2.15 Maximum Current Densities" in text, p.stderr[-200:])
with open(os.path.join(WORK, "plain.txt"), "w") as f:
    f.write(text)
rc, err = run(os.path.join(WORK, "plain.json"), os.path.join(WORK, "plain.txt"))
C.ok("the unchanged text reads as the PDF does", rc == 0 and json.load(open(os.path.join(WORK, "plain.json"))) == lim, err)


def garbled(name, new):
    path = os.path.join(WORK, name + ".txt")
    with open(path, "w") as f:
        f.write(new)
    o = os.path.join(WORK, name + ".json")
    rc, err = run(o, path)
    C.ok(f"{name}: stops (exit 2, one line, no file)", rc == 2 and len(err.splitlines()) == 1 and not os.path.exists(o),
         f"exit {rc}: {err}")


lines = text.splitlines()
garbled("metal2_rows_removed", "\n".join(l for l in lines if not l.lstrip().startswith("Metal2 ")))
garbled("via3_removed", "\n".join(l for l in lines if not l.lstrip().startswith("Via3 ")))
garbled("number_garbled", text.replace("IMAXM1          mA                   0.36", "IMAXM1          mA                   O.36"))
garbled("heading_temperature_removed", text.replace("(11 years @105°C)", "(11 years)"))
garbled("section_end_removed", "\n".join(l for l in lines if not l.lstrip().startswith("2.16")))
garbled("icmax_removed", "\n".join(l for l in lines if "NPN13G2_ICMAX" not in l))
garbled("width_range_off", text.replace("w = 0.2 … 0.3 µm", "w = 0.2 … 0.35 µm", 1))
garbled("empty", "")
C.done()
