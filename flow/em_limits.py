#!/usr/bin/env python3
"""The kit's DC current limits, read from its own documents into one file for the
electromigration check (flow/em_check.py); never typed here.

  em_limits.py OUT.json [--text SPEC.txt]

- Wires, contacts and vias: SG13G2 Process Specification (the kit's
  libs.doc/doc/SG13G2_os_process_spec.pdf, turned into text by poppler's pdftotext -layout),
  section 2.15 "Maximum Current Densities", and the lifetime and temperature its heading
  states (11 years at 105 C). A thin metal row (IMAXMn, mA, "w = a ... b um") limits the
  current of a wire of width a..b; a wide row (JMAXMn, mA/um, "w > b um") limits the current
  per um of width above b; a top metal has the wide row only; a cut row (mA/Cnt, mA/Via) limits
  each cut.
- npn13G2: the same specification, section 3.1, NPN13G2_ICMAX (mA per emitter of
  0.07 x 0.9 um2).
- rppd: the kit's PCell technology file (libs.tech/klayout/python/sg13g2_pycell_lib/
  sg13g2_tech.json), rppdG2_ipspec, A per m of width (1.2e3 A/m = 1.2 mA per um), the Imax its PCell states.

--text reads an already converted text instead of the PDF (the tests garble one). Every row
the check needs must be found and read, or nothing is written: exit 2 with one line.
"""
import json
import os
import re
import subprocess
import sys

SPEC_PDF = "libs.doc/doc/SG13G2_os_process_spec.pdf"
PCELL_TECH = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
SECTION = "2.15 Maximum Current Densities"
SOURCE = 'SG13G2 Process Specification, section 2.15 "Maximum Current Densities"'
# the rows the check holds the wiring to: every metal and cut of the stack, and the contact
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Contact": "Cont", "Via1": "Via1", "Via2": "Via2", "Via3": "Via3", "Via4": "Via4",
        "TopVia1": "TopVia1", "TopVia2": "TopVia2"}
NUM = r"([0-9]+(?:\.[0-9]+)?)"
ROW = re.compile(r"^\s*(Metal\d|TopMetal\d|Contact|Via\d|TopVia\d)\s+(\w+)\s+(mA/µm|mA/Cnt|mA/Via|mA)\s+"
                 + NUM + r"\s+A\.v\b(.*)$")
THIN = re.compile(r"w\s*=\s*" + NUM + r"\s*(?:\.\.\.|…)\s*" + NUM + r"\s*µm")
WIDE = re.compile(r"w\s*>\s*" + NUM + r"\s*µm")
HEAD = re.compile(r"\(\s*(\d+)\s*years\s*@\s*(\d+)\s*°C\s*\)")
ICMAX = re.compile(r"^\s*NPN13G2_ICMAX\s+mA\s+" + NUM + r"\s+AE=0\.07x0\.9")


def die(msg):
    sys.stderr.write("em_limits: %s\n" % msg)
    sys.exit(2)


def spec_text(kit, text_path):
    if text_path:
        try:
            return open(text_path, encoding="utf-8").read()
        except (OSError, UnicodeDecodeError) as e:
            die("cannot read %s: %s" % (text_path, e))
    pdf = os.path.join(kit, SPEC_PDF)
    if not os.path.isfile(pdf):
        die("the kit's process specification %s is missing (PDK_ROOT?)" % pdf)
    try:
        p = subprocess.run(["pdftotext", "-layout", pdf, "-"], capture_output=True, text=True)
    except OSError as e:
        die("pdftotext (poppler-utils) cannot run: %s" % e)
    if p.returncode != 0:
        die("pdftotext failed on %s: %s" % (pdf, p.stderr.strip().splitlines()[:1]))
    return p.stdout


def section(text):
    """The lines of section 2.15 (its heading in the body, not the contents' line)."""
    lines = text.splitlines()
    starts = [i for i, l in enumerate(lines) if l.strip() == SECTION]
    if not starts:
        die("the process specification has no section '%s'" % SECTION)
    i = starts[-1]
    end = next((j for j in range(i + 1, len(lines)) if re.match(r"^\s*2\.16\s", lines[j])), None)
    if end is None:
        die("section %s does not end (no 2.16 after it)" % SECTION)
    return lines[i:end]


def parse(text):
    body = section(text)
    head = next((HEAD.search(l) for l in body[:4] if HEAD.search(l)), None)
    if not head:
        die("section %s states no lifetime and temperature '(N years @T°C)'" % SECTION)
    metals, cuts = {}, {}
    for line in body[1:]:
        m = ROW.match(line)
        if not m:
            if re.match(r"^\s*(Metal\d|TopMetal\d|Contact|Via\d|TopVia\d)\b", line):
                die("a row of section %s does not read: %r" % (SECTION, line.strip()))
            continue
        layer, name, unit, value, comment = m.group(1), m.group(2), m.group(3), float(m.group(4)), m.group(5)
        if layer in CUTS:
            if unit not in ("mA/Cnt", "mA/Via"):
                die("%s (%s) is not per cut: %s" % (layer, name, unit))
            cuts[CUTS[layer]] = {"mA_per_cut": value, "name": name}
            continue
        row = metals.setdefault(layer, {})
        if unit == "mA":
            t = THIN.search(comment)
            if not t:
                die("%s %s: no width range 'w = a ... b um' in %r" % (layer, name, comment.strip()))
            row.update(thin_mA=value, thin_from_um=float(t.group(1)), thin_to_um=float(t.group(2)), thin_name=name)
        else:
            w = WIDE.search(comment)
            row.update(mA_per_um=value, wide_name=name, wide_above_um=float(w.group(1)) if w else 0.0)
            if comment.strip() and not w:
                die("%s %s: the condition %r does not read" % (layer, name, comment.strip()))
    miss = [m for m in METALS if "mA_per_um" not in metals.get(m, {})] + \
        [c for c in CUTS.values() if c not in cuts]
    if miss:
        die("section %s gives no limit for %s" % (SECTION, ", ".join(miss)))
    for m, r in metals.items():
        if "thin_mA" in r and abs(r["thin_to_um"] - r["wide_above_um"]) > 1e-9:
            die("%s: the thin range ends at %g um, the wide one starts above %g um" % (m, r["thin_to_um"], r["wide_above_um"]))
    icmax = [ICMAX.match(l) for l in text.splitlines() if ICMAX.match(l)]
    if len(icmax) != 1:
        die("section 3.1 gives %d rows NPN13G2_ICMAX (one wanted)" % len(icmax))
    return {"source": SOURCE, "lifetime_years": int(head.group(1)), "temperature_C": float(head.group(2)),
            "metals": metals, "cuts": cuts,
            "devices": {"npn13G2": {"ic_max_mA_per_emitter": float(icmax[0].group(1)),
                                    "source": "SG13G2 Process Specification, section 3.1, NPN13G2_ICMAX"}}}


def rppd_limit(kit):
    path = os.path.join(kit, PCELL_TECH)
    try:
        v = json.load(open(path))["techParams"]["rppdG2_ipspec"]
        return float(v) * 1e-3   # A per m of width -> mA per um
    except (OSError, ValueError, KeyError, TypeError) as e:
        die("cannot read rppdG2_ipspec from %s: %s" % (path, e))


def main(argv):
    args = [a for a in argv if not a.startswith("--")]
    text_path = None
    if "--text" in argv:
        i = argv.index("--text")
        if i + 1 >= len(argv):
            die("--text needs a file")
        text_path = argv[i + 1]
        args = [a for a in args if a != text_path]
    if len(args) != 1:
        die("usage: em_limits.py OUT.json [--text SPEC.txt]")
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
    lim = parse(spec_text(kit, text_path))
    lim["devices"]["rppd"] = {"i_max_mA_per_um": rppd_limit(kit),
                              "source": "the kit's PCell technology file sg13g2_tech.json, rppdG2_ipspec"}
    out = args[0]
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        json.dump(lim, f, indent=1, sort_keys=True)
        f.write("\n")
    os.replace(out + ".tmp", out)


if __name__ == "__main__":
    main(sys.argv[1:])
