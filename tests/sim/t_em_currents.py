#!/usr/bin/env python3
"""sim/em_currents.py, every device terminal's DC current in every state of a cell, on the
RC-extracted netlists (build/rc): (a) KCL: in every state the currents into the device
terminals on the VEE net sum to the VEE source's current within 0.5 % (a latch, the
output driver), and every XPEX line's terminals are in the record as the netlist names them;
(b) every npn of the latch's data, hold and clock pairs carries at least 80 % of its tail's
current in some state and under 5 % in another (both stored states reached); (c) the
same for both latches of the divider (its toggle states reached); (d) garbled inputs (a cut
device line, a netlist cut short, a missing file, a netlist without the cell's .subckt, an
unknown corner, a corner that takes VBIAS from the bias reference without its netlist)
exit 2 with one line on stderr and no output; (e) the same inputs give the same bytes;
and the bias reference, which makes VBIAS itself, runs at slow without a bias netlist,
loaded as its bench loads it (unloaded, then its load_uA drawn)."""
import json
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from testlib import Checks, BUILD, TOP, work_dir  # noqa: E402

WORK = work_dir(__file__)
check = Checks()
# the cells it runs: a latch, the output driver, the divider, the bias reference
LATCH, DRIVER, DIVIDER, BIAS = "ecl_dlatch_lo", "ecl_outbuf", "ecl_div2", "ecl_biasref"
EM = os.path.join(TOP, "sim", "em_currents.py")


def netlist(cell):
    return os.path.join(BUILD, "rc", cell, cell + ".rc.spice")


def run(cell, net, tag, corner="typ", extra=()):
    """(exit code, stderr, output path, record or None) of one run."""
    out = os.path.join(WORK, tag + ".json")
    p = subprocess.run([sys.executable, EM, "--cell", cell, "--netlist", net, "--corner", corner,
                        "--rundir", os.path.join(WORK, "run_" + tag), "--out", out] + list(extra),
                       capture_output=True, text=True)
    rec = None
    if p.returncode == 0 and os.path.isfile(out):
        rec = json.load(open(out))
    return p.returncode, p.stderr, out, rec


def net_of(node):
    """The net of a device terminal's node (<net>_d<id>, the RC netlists' naming), None for sub!."""
    return re.sub(r"_d\d+$", "", node) if node else None


def pairs_and_tails(rec):
    """[(pair npn ids, tail npn id)]: two npns sharing an emitter net, their tail found down
    the chain of single npns whose collector is the emitter net above, to the one whose
    base is VBIAS."""
    npn = {i: d for i, d in rec["devices"].items() if d["model"].startswith("npn")}
    by_e, by_c = {}, {}
    for i, d in npn.items():
        by_e.setdefault(net_of(d["nodes"][2]), []).append(i)
        by_c.setdefault(net_of(d["nodes"][0]), []).append(i)
    out = []
    for e, ids in sorted(by_e.items()):
        if len(ids) != 2:
            continue
        n, tail = e, None
        for _ in range(4):
            below = by_c.get(n, [])
            if len(below) != 1:
                break
            if net_of(npn[below[0]]["nodes"][1]) == "VBIAS":
                tail = below[0]
                break
            n = net_of(npn[below[0]]["nodes"][2])
        out.append((ids, tail))
    return out


def on_and_off(rec, what, want_pairs):
    found = pairs_and_tails(rec)
    check.ok("%s: %d differential pairs with a tail on VBIAS" % (what, want_pairs),
             len(found) == want_pairs and all(t for _, t in found), found)
    ns = len(rec["states"])
    for ids, tail in found:
        if not tail:
            continue
        it = rec["devices"][tail]["current_A"][0]
        for i in ids:
            ic = rec["devices"][i]["current_A"][0]
            frac = [ic[s] / it[s] for s in range(ns)]
            check.ok("%s: npn %s (base %s) on (>= 80 %% of tail %s) in some state, off (< 5 %%) in another" % (
                what, i, rec["devices"][i]["nodes"][1], tail),
                max(frac) >= 0.8 and min(frac) < 0.05, "%.3f..%.3f of the tail over %d states" % (min(frac), max(frac), ns))


for cell in (LATCH, DRIVER, DIVIDER, BIAS):
    check.ok("netlist %s" % netlist(cell), os.path.isfile(netlist(cell)), "make rc builds it")
if check.fails:
    check.done()

# (a) KCL on the VEE net, and the record's devices as the netlist's XPEX lines name them
recs = {}
for cell in (LATCH, DRIVER):
    code, err, out, rec = run(cell, netlist(cell), cell)
    check.ok("%s typ: exit 0 and a record" % cell, code == 0 and rec is not None, err.strip()[-300:])
    if rec is None:
        continue
    recs[cell] = rec
    ns = len(rec["states"])
    on_vee = [(i, k) for i, d in rec["devices"].items() for k, n in enumerate(d["nodes"]) if net_of(n) == "VEE"]
    worst, at = 0.0, None
    for s in range(ns):
        tot = sum(rec["devices"][i]["current_A"][k][s] for i, k in on_vee)
        dev = abs(tot - rec["i_vee_A"][s]) / abs(rec["i_vee_A"][s])
        if dev >= worst:
            worst, at = dev, s
    check.ok("%s: KCL on VEE (%d terminals) within 0.5 %% in each of %d states" % (cell, len(on_vee), ns),
             on_vee and worst <= 0.005 and min(abs(x) for x in rec["i_vee_A"]) > 1e-4,
             "worst %.2g %% at state %s, I(VEE) %.3f mA" % (worst * 100, at, rec["i_vee_A"][0] * 1e3))
    lines = {}
    for line in open(netlist(cell)):
        t = line.split()
        if t and re.fullmatch(r"XPEX\d+", t[0]):
            nodes = [x for x in t[1:] if "=" not in x][:-1]
            lines[t[0][4:]] = [None if n == "sub!" else n for n in nodes]
    got = {i: d["nodes"] for i, d in rec["devices"].items()}
    check.ok("%s: every XPEX line's id and terminals in the record (%d devices)" % (cell, len(lines)), got == lines)
    check.ok("%s: a current per state on every terminal but sub!" % cell,
             all((c is None) == (n is None) and (c is None or len(c) == ns)
                 for d in rec["devices"].values() for n, c in zip(d["nodes"], d["current_A"])))

# (b) the latch's pairs
if LATCH in recs:
    on_and_off(recs[LATCH], LATCH, 3)

# (c) the divider's two latches
code, err, out, rec = run(DIVIDER, netlist(DIVIDER), DIVIDER)
check.ok(DIVIDER + " typ: exit 0 and a record", code == 0 and rec is not None, err.strip()[-300:])
if rec:
    on_and_off(rec, DIVIDER, 6)

# (d) garbled inputs: exit 2, one line on stderr, nothing written
src = open(netlist(LATCH)).read()
cut_line = re.sub(r"(?m)^(XPEX8 \S+ \S+).*$", r"\1", src, count=1)
no_subckt = src.replace(".subckt " + LATCH, ".subckt ecl_other").replace(".ends " + LATCH, ".ends ecl_other")
bad = {"cut_line": cut_line, "cut_short": src[:len(src) // 2], "no_subckt": no_subckt}
cases = []
for tag, text in bad.items():
    p = os.path.join(WORK, tag + ".rc.spice")
    open(p, "w").write(text)
    cases.append((tag, p, "typ", ()))
cases += [("missing", os.path.join(WORK, "no_such.rc.spice"), "typ", ()),
          ("unknown_corner", netlist(LATCH), "tepid", ()),
          ("no_bias_netlist", netlist(LATCH), "slow", ()),
          ("bias_netlist_missing", netlist(LATCH), "slow", ("--bias-netlist", os.path.join(WORK, "none.spice")))]
check.ok("the cut device line is cut", cut_line != src)
for tag, p, corner, extra in cases:
    code, err, out, rec = run(LATCH, p, "bad_" + tag, corner, extra)
    lines = err.strip().splitlines()
    check.ok("garbled input %s: exit 2, one line 'em_currents: ...', no output" % tag,
             code == 2 and len(lines) == 1 and lines[0].startswith("em_currents: ") and not os.path.exists(out)
             and not os.path.exists(out + ".tmp"), "exit %s: %s" % (code, err.strip()[-200:]))

# (e) the same inputs, the same bytes
if LATCH in recs:
    first = os.path.join(WORK, LATCH + ".first.json")
    shutil.copy(os.path.join(WORK, LATCH + ".json"), first)
    code, err, out, rec = run(LATCH, netlist(LATCH), LATCH)
    check.ok(LATCH + " run twice: the same bytes", code == 0 and open(out, "rb").read() == open(first, "rb").read(),
             err.strip()[-200:])

# the bias reference at slow: its own VBIAS (no bias netlist), unloaded and loaded as its bench
code, err, out, rec = run(BIAS, netlist(BIAS), BIAS + "_slow", "slow")
check.ok(BIAS + " slow without a bias netlist: exit 0", code == 0 and rec is not None, err.strip()[-300:])
if rec:
    loads = [s.get("vbias_load_uA") for s in rec["states"]]
    check.ok(BIAS + ": states unloaded and with its bench's load drawn from VBIAS", loads[0] == 0 and loads[-1] > 0,
             loads)
    check.ok(BIAS + ": VBIAS its own", "own output" in rec["vbias_source"], rec["vbias_source"])
check.done()
