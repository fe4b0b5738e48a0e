#!/usr/bin/env python3
"""One bad item among good ones in OpenSTA's reports (docs/specification.md, Checks: one bad item among good ones): the checks
tests/views/t_sta.sh makes on each composed cell's report at each Liberty corner (no warning
or error; a timed path to every flip-flop; no path VIOLATED), read from that file and run as
they are written there (bash, with its die and ok), on synthetic reports of ecl_demux14 in
OpenSTA's format (no sta run, no build): six flip-flops, two clocked by CKH (CK/2), four by
CKD (CK/4), a min and a max path to each, every slack MET, at typ, fast and slow. With one
item bad in one corner's report (each corner in turn), the others good:
- one flip-flop without a timed path (one clocked by CKH, one by CKD; and one whose paths
  end at another instance whose name starts with its own): fails naming the flip-flop, the
  cell and the corner;
- one path VIOLATED (slack -0.01) among paths MET, on a CKH path and on a CKD path, min and
  max: fails naming the cell and the corner (not the path: written down in docs/signoff.md);
  a slack of 0.00 MET passes;
- one warning line: fails naming the cell and the corner;
the other corners' reports pass; the all-good control passes at every corner."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, TOP, work_dir  # noqa: E402

WORK = work_dir(__file__)
check = Checks()
CELL = "ecl_demux14"
CORNERS = ("typ", "fast", "slow")
FFS = {"xa1": "CKH", "xa2": "CKH", "xc2": "CKD", "xb2": "CKD", "xc1": "CKD", "xb1": "CKD"}

sta_sh = os.path.join(TOP, "tests", "views", "t_sta.sh")
text = open(sta_sh).read()
found = re.findall(r'^(    ! grep -qiE "warning\|error" "\$out".*?^    ok "\$cell at 10 Gb/s[^\n]*)$', text, re.M | re.S)
if len(found) != 1:
    raise SystemExit("FAIL: %s: %d readings of a corner's OpenSTA report found, want 1" % (sta_sh, len(found)))
SNIPPET = found[0]
for need in ('"^Endpoint: $ff "', "VIOLATED", "warning|error"):
    if need not in SNIPPET:
        raise SystemExit("FAIL: %s: the report's reading no longer holds %s" % (sta_sh, need))

PREAMBLE = """set -euo pipefail
die() { echo "DIE $*"; exit 1; }
ok() { echo "OK $*"; }
"""


def path(start, sclk, end, eclk, kind, slack):
    word = "MET" if slack >= 0 else "VIOLATED"
    return """Startpoint: %s (rising edge-triggered flip-flop clocked by %s)
Endpoint: %s (rising edge-triggered flip-flop clocked by %s)
Path Group: %s
Path Type: %s

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
                 200.00  200.00   clock %s (rise edge)
                   7.46  207.46   clock network delay (propagated)
           8.11    0.00  207.46 ^ %s/CK (ecl_msdff)
   6.77    6.05    5.86  213.32 ^ %s/Q (ecl_msdff)
           6.05    0.00  213.32 ^ %s/D (ecl_msdff)
                         213.32   data arrival time
-----------------------------------------------------------------------
%31.2f   slack (%s)


""" % (start, sclk, end, eclk, eclk, kind, sclk, start, start, end, slack, word)


def report(bad=None, arg=None):
    """An OpenSTA report of ecl_demux14: a min and a max path to every flip-flop; bad:
    'no path' (arg: the flip-flop), 'renamed' (arg's paths end at arg + '1'), 'slack'
    (arg: (ff, min|max, slack)), 'warning'."""
    out = ["OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.", ""]
    for ff, clk in FFS.items():
        if bad == "no path" and ff == arg:
            continue
        if bad == "wrong clock" and ff == arg:   # its paths timed by the other divided clock
            clk = "CKH" if clk == "CKD" else "CKD"
        start, sclk = ("D", "CK") if clk == "CKH" else ("xa1", "CKH")
        for kind in ("min", "max"):
            slack = 40.0
            if bad == "slack" and (ff, kind) == arg[:2]:
                slack = arg[2]
            end = ff + "1" if bad == "renamed" and ff == arg else ff
            out.append(path(start, sclk, end, clk, kind, slack))
    if bad == "warning":
        out.insert(1, "Warning: urchin_slices_fast_2p70V_m40C.lib line 812, library cell ecl_databuf not found.")
    return "\n".join(out)


n = [0]


def run(corner, rpt):
    n[0] += 1
    out = os.path.join(WORK, "%02d_%s_%s.txt" % (n[0], CELL, corner))
    open(out, "w").write(rpt)
    p = subprocess.run(["bash", "-c", PREAMBLE + SNIPPET], capture_output=True, text=True,
                       env=dict(os.environ, out=out, ffs=" ".join(FFS), cell=CELL, k=corner))
    said = (p.stdout + p.stderr).strip()
    return p.returncode, said


for k in CORNERS:
    rc, said = run(k, report())
    check.ok("all good at %s: passes" % k, rc == 0 and said.startswith("OK %s at 10 Gb/s (%s)" % (CELL, k)), said)

CASES = [("xa1 (CKH) without a timed path", "no path", "xa1", "DIE no timed path to xa1 of %s (%%s)" % CELL),
         ("xb1 (CKD) without a timed path", "no path", "xb1", "DIE no timed path to xb1 of %s (%%s)" % CELL),
         ("xc1's paths ending at xc11", "renamed", "xc1", "DIE no timed path to xc1 of %s (%%s)" % CELL),
         ("a CKH path (xa2, min) VIOLATED at -0.01", "slack", ("xa2", "min", -0.01), "DIE %s misses timing at 10 Gb/s (%%s)" % CELL),
         ("a CKD path (xc2, max) VIOLATED at -0.01", "slack", ("xc2", "max", -0.01), "DIE %s misses timing at 10 Gb/s (%%s)" % CELL),
         ("a CKD path (xb2, max) MET at 0.00", "slack", ("xb2", "max", 0.0), None),
         ("one warning", "warning", None, "DIE sta warns on %s (%%s)" % CELL)]
for i, (what, bad, arg, want) in enumerate(CASES):
    k = CORNERS[i % len(CORNERS)]
    for corner in CORNERS:
        rc, said = run(corner, report(bad, arg) if corner == k else report())
        if corner != k:
            check.ok("%s at %s: the %s report (good) passes" % (what, k, corner), rc == 0, said)
        elif want is None:
            check.ok("%s at %s: passes" % (what, k), rc == 0, said)
        else:
            check.ok("%s at %s: fails naming it" % (what, k), rc == 1 and said.startswith(want % k), said)
# an endpoint timed by the wrong divided clock (xb1 on CKH, not CKD) must fail: t_sta.sh reads
# which endpoints have paths, not which clock times them (a listed miss, tests/misses.json)
rc, said = run(CORNERS[0], report("wrong clock", "xb1"))
check.listed_miss(__file__, "sta-endpoint-clock", rc == 1, "xb1's paths on CKH at %s: exit %d, %s" % (CORNERS[0], rc, said))
check.done()
