#!/usr/bin/env python3
"""The electromigration check (flow/em_check.py) on layouts whose currents follow in closed form
from their geometry (symmetry, a uniform conductor), each just inside and just past its limit,
of each kind, and on garbled input:

- a straight wire at exactly its limit passes, on the thin and the wide row of Metal1 and
  Metal2, and fails with its current one part in a thousand higher, and with 0.002 % more (the
  ratio rounded up); on the wide rows (whose limit is per um) one grid step narrower fails too;
- a device at exactly its rating passes, just past it fails the cell; a PCell contact over
  its limit is listed apart and does not judge the cell;
- a via array whose cuts share the current evenly (two and four cuts placed symmetrically
  about the current's path) at exactly the per-cut limit passes; 0.1 % more current, or one
  cut fewer, fails;
- a resistor head's cuts: the current entering a head through two symmetric Via1 cuts is
  half in each;
- a rail fed at both side edges with the current leaving at a between them (length L) splits
  as a uniform resistor does: (L - a) / L of it from the edge at 0, a / L from the other, with
  a on either side of the middle, and the verdict takes the larger side;
- a rail piece strapped by via stacks: passes; the stack at the current's entry with one via
  level removed (the level that survived a random draw) fails;
- one item over the limit among items within it fails the cell (Metal1 over and Metal2
  within, and the reverse); two states in both orders give the larger current;
- missing or garbled inputs stop it (exit 2) and leave no result.
Runs under .venv-pex/bin/python (klayout.db, scipy), as the check does.
"""
import json
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
TOP = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import pexpy  # noqa: E402
pexpy.reexec()
VPY = pexpy.VPY

sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(TOP, "tests"))
import synth  # noqa: E402
from testlib import Checks, work_dir  # noqa: E402

WORK = work_dir(__file__)
LIM = synth.limits(WORK)
LIMITS = json.load(open(LIM))
C = Checks()
# the deck's cut sizes (V1_a, Vn_a, TV1_a), from the rules the build read from it
RULES = json.load(open(synth.RULES))["drc_rules"]
V1, VN, TV1 = RULES["V1_a"], RULES["Vn_a"], RULES["TV1_a"]


def run(cell, folder, **kw):
    gds, ports = cell.write(os.path.join(WORK, folder), **kw)
    out = os.path.join(WORK, folder, "em.json")
    return synth.run_check(gds, cell.name, ports, LIM, out)


def bar(name, metal, w, currents, length=10.0):
    """A straight wire, fed at its pin at one end, its current leaving over a box at the other."""
    c = synth.Cell(name, (-1, -2, length + 1, 2))
    c.rect(metal, 0, 0, length, w)
    c.pin("A", metal, 0.1, w / 2)
    c.port("P1", metal, (length - 0.5, 0, length, w), currents)
    return c


def wire_case(metal, w, row):
    """(limit mA) of a wire of width w: the kit's row as the limits file states it."""
    r = LIMITS["metals"][metal]
    return r["thin_mA"] if row == "thin" else r["mA_per_um"] * w


# --- wires: exactly at the limit, one grid step narrower, a little more current ------------------
for metal, w, row in (("Metal1", 0.30, "thin"), ("Metal1", 0.50, "wide"), ("Metal2", 0.25, "thin"),
                      ("Metal2", 0.60, "wide")):
    lim = wire_case(metal, w, row) * 1e-3
    tag = "%s_%s" % (metal, row)
    rc, err, r = run(bar("at_" + tag, metal, w, [lim]), "at_" + tag)
    C.ok(f"{metal} {w} um ({row} row) at exactly its limit passes", rc == 0 and r and r["ratio"] <= 1.0,
         r and r["ratio"] if rc == 0 else err)
    C.ok(f"{metal} {w} um: the reported current is the wire's", rc == 0 and r and abs(r["worst"]["current_mA"] - lim * 1e3) < 1e-6,
         r and r["worst"])
    if row == "wide":
        rc, err, r = run(bar("narrow_" + tag, metal, w - 0.005, [lim]), "narrow_" + tag)
        C.ok(f"{metal} {w - 0.005:.3f} um (one grid step narrower) fails", rc == 0 and r and r["ratio"] > 1.0,
             r and r["ratio"] if rc == 0 else err)
    rc, err, r = run(bar("more_" + tag, metal, w, [lim * 1.001]), "more_" + tag)
    C.ok(f"{metal} {w} um with 0.1 % more current fails", rc == 0 and r and r["ratio"] > 1.0,
         r and r["ratio"] if rc == 0 else err)
    rc, err, r = run(bar("hair_" + tag, metal, w, [lim * 1.00002]), "hair_" + tag)
    C.ok(f"{metal} {w} um with 0.002 % more current fails (its ratio rounded up, never onto the limit)",
         rc == 0 and r and r["ratio"] > 1.0, r and r["ratio"] if rc == 0 else err)
# the thin row holds up to its width range: a Metal1 wire just wider than it is judged per um
rc, err, r = run(bar("thin_edge", "Metal1", 0.365, [0.36e-3]), "thin_edge")
C.ok("Metal1 0.365 um carries 0.36 mA within the wide row (0.365 mA)", rc == 0 and r and abs(r["worst"]["limit_mA"] - 0.365) < 1e-9,
     r and r["worst"])


# --- via arrays: symmetric cuts share the current evenly --------------------------------------
def via_pad(name, n_cuts, current, drop=()):
    """A 2 x 2 um Metal1 plate, the current leaving at its centre, joined by Via1 cuts placed
    symmetrically about the centre to a Metal2 plate fed at its centre."""
    c = synth.Cell(name, (-2, -2, 2, 2))
    c.rect("Metal1", -1, -1, 1, 1)
    c.rect("Metal2", -1, -1, 1, 1)
    pos = {2: [(-0.5, 0), (0.5, 0)], 4: [(-0.5, -0.5), (0.5, -0.5), (-0.5, 0.5), (0.5, 0.5)]}[n_cuts]
    for k, (x, y) in enumerate(pos):
        if k not in drop:
            c.rect("Via1", x - V1 / 2, y - V1 / 2, x + V1 / 2, y + V1 / 2)
    c.pin("A", "Metal2", 0, 0)
    c.port("P1", "Metal1", (-0.1, -0.1, 0.1, 0.1), [current])
    return c


cut_mA = LIMITS["cuts"]["Via1"]["mA_per_cut"]
for n in (2, 4):
    rc, err, r = run(via_pad("via%d" % n, n, n * cut_mA * 1e-3), "via%d" % n)
    via = [e for e in (r or {}).get("elements", []) if e["kind"] == "via"]
    C.ok(f"{n} symmetric Via1 cuts at {n} x {cut_mA} mA: each carries exactly its limit and passes",
         rc == 0 and len(via) == 1 and via[0]["cuts"] == n and abs(via[0]["current_mA"] - cut_mA) < 1e-6 and r["ratio"] <= 1.0,
         via or err)
    rc, err, r = run(via_pad("via%d_more" % n, n, n * cut_mA * 1e-3 * 1.001), "via%d_more" % n)
    C.ok(f"{n} symmetric Via1 cuts with 0.1 % more current fail", rc == 0 and r and r["ratio"] > 1.0,
         r and r["worst"] if rc == 0 else err)
    rc, err, r = run(via_pad("via%d_less" % n, n, n * cut_mA * 1e-3, drop=(0,)), "via%d_less" % n)
    C.ok(f"the same current through one cut fewer ({n - 1}) fails", rc == 0 and r and r["ratio"] > 1.0,
         r and r["worst"] if rc == 0 else err)


# the worst cut of an uneven array, mirrored: the same larger share either way
def lopsided(name, mirror):
    """Two Via1 cuts 1 um apart on a 3 x 1 um plate pair, the current leaving the Metal1 plate at
    one end (mirror: the other) and fed at the Metal2 plate's middle: the nearer cut carries more."""
    c = synth.Cell(name, (-2, -1, 2, 1))
    c.rect("Metal1", -1.5, -0.5, 1.5, 0.5)
    c.rect("Metal2", -1.5, -0.5, 1.5, 0.5)
    for x in (-0.5, 0.5):
        c.rect("Via1", x - V1 / 2, -V1 / 2, x + V1 / 2, V1 / 2)
    c.pin("A", "Metal2", 0, 0)
    c.port("P1", "Metal1", (-1.5, -0.1, -1.3, 0.1) if mirror else (1.3, -0.1, 1.5, 0.1), [0.6e-3])
    return c


worst = []
for mirror in (False, True):
    rc, err, r = run(lopsided("lopsided", mirror), "lopsided_%d" % mirror)
    via = [e for e in (r or {}).get("elements", []) if e["kind"] == "via"]
    worst.append(via[0]["current_mA"] if rc == 0 and len(via) == 1 else None)
    C.ok("an uneven two-cut array (current leaving at the %s end): its worst cut carries more than half" %
         ("left" if mirror else "right"), worst[-1] is not None and worst[-1] > 0.3 + 1e-4, via or err)
C.ok("the mirrored arrays report the same worst cut", None not in worst and abs(worst[0] - worst[1]) < 1e-6, worst)


# --- devices judged by their own rating, the kit PCells' contacts listed apart ---------------------
def rated(name, dev_mA, cont_mA):
    """A wire well within its limit, with one device item (3.5 mA rated) and one contact item
    (0.3 mA rated) as flow/em_ports.py writes them."""
    c = bar(name, "Metal1", 0.5, [0.1e-3])
    dev = [{"id": "D1 npn13G2 Ic (Nx=1)", "device": "D1", "what": "NPN13G2_ICMAX x Nx", "current_mA": dev_mA,
            "limit_mA": 3.5, "state": 0}]
    cont = [{"id": "D1 contacts", "device": "D1", "cuts": 1, "equivalent": 1.0, "current_mA": cont_mA, "limit_mA": 0.3,
             "state": 0, "net": "A", "box": [0, 0, 0.16, 0.16]}]
    return run(c, name, contacts=cont, devices=dev)


rc, err, r = rated("rated_at", 3.5, 0.1)
C.ok("a device at exactly its rating passes", rc == 0 and r and r["ratio"] <= 1.0 and r["worst_device"]["ratio"] == 1.0,
     r and r["worst_device"] if rc == 0 else err)
rc, err, r = rated("rated_past", 3.5 * 1.00002, 0.1)
C.ok("a device just past its rating fails the cell", rc == 0 and r and r["ratio"] > 1.0 and r["worst"]["kind"] == "device",
     r and r["worst"] if rc == 0 else err)
rc, err, r = rated("contact_past", 1.0, 0.6)
C.ok("a PCell contact over its limit is listed apart, over, and does not judge the cell",
     rc == 0 and r and r["ratio"] <= 1.0 and r["over"]["pcell"] == 1 and r["worst_pcell"]["kind"] == "contact",
     r and r["worst_pcell"] if rc == 0 else err)


# --- a resistor head's cuts -------------------------------------------------------------------
def head(name, current):
    """An rppd head's Metal1 (1.96 x 0.3 um, its contact bar's current spread over the bar),
    two Via1 cuts symmetric about its centre, a Metal2 strap fed at the centre above them."""
    c = synth.Cell(name, (-2, -1, 2, 1))
    c.rect("Metal1", -0.98, -0.15, 0.98, 0.15)
    c.rect("Metal2", -0.98, -0.15, 0.98, 0.15)
    for x in (-0.6, 0.6):
        c.rect("Via1", x - V1 / 2, -V1 / 2, x + V1 / 2, V1 / 2)
    c.pin("A", "Metal2", 0, 0)
    c.port("head", "Metal1", (-0.93, -0.08, 0.93, 0.08), [current])
    return c


rc, err, r = run(head("head", 0.5e-3), "head")
via = [e for e in (r or {}).get("elements", []) if e["kind"] == "via"]
C.ok("a resistor head's 0.5 mA through two symmetric cuts: 0.25 mA each",
     rc == 0 and len(via) == 1 and abs(via[0]["current_mA"] - 0.25) < 1e-6 and abs(via[0]["array_mA"] - 0.5) < 1e-6, via or err)


# --- a rail fed at both side edges ------------------------------------------------------------
def rail(name, at, currents, length=20.0, w=0.42):
    """A Metal1 rail across the whole cell, fed at both side edges; the current leaves over a
    box across its width centred at 'at'."""
    c = synth.Cell(name, (0, -1, length, 1))
    c.rect("Metal1", 0, 0, length, w)
    c.pin("VEE", "Metal1", 0.2, w / 2)
    c.port("tail", "Metal1", (at - 0.1, 0, at + 0.1, w), currents)
    return c


I0 = 0.4e-3
for at in (5.0, 15.0):
    rc, err, r = run(rail("rail%g" % at, at, [I0]), "rail%g" % at)
    feeds = r and r["nets"]["VEE"]["feeds_mA"]
    left, right = (feeds or {}).get("VEE Metal1@left", [None])[0], (feeds or {}).get("VEE Metal1@right", [None])[0]
    want_l, want_r = I0 * 1e3 * (20 - at) / 20, I0 * 1e3 * at / 20
    C.ok(f"rail fed at both edges, current leaving at {at} of 20 um: {want_l:.3f} mA from the left edge, {want_r:.3f} from the right",
         rc == 0 and left is not None and abs(left - want_l) < 1e-5 and abs(right - want_r) < 1e-5, feeds or err)
    C.ok(f"rail ({at} um): the worst segment carries the larger side, {max(want_l, want_r):.3f} mA",
         rc == 0 and abs(r["worst"]["current_mA"] - max(want_l, want_r)) < 1e-5, r and r["worst"])

# --- the larger of two states, in both orders -----------------------------------------------------
for order in ([0.2e-3, 0.5e-3], [0.5e-3, 0.2e-3]):
    rc, err, r = run(bar("states", "Metal1", 0.5, order), "states_%d" % order.index(0.5e-3))
    C.ok(f"two states {order}: the larger current (0.5 mA) and its state are reported",
         rc == 0 and abs(r["worst"]["current_mA"] - 0.5) < 1e-6 and r["worst"]["state"] == order.index(0.5e-3), r and r["worst"])


# --- one layer over, the other within: the cell fails and names it ------------------------------
def two_bars(name, m1_mA, m2_mA):
    c = synth.Cell(name, (-1, -2, 11, 4))
    c.rect("Metal1", 0, 0, 10, 0.5)
    c.pin("A", "Metal1", 0.1, 0.25)
    c.port("P1", "Metal1", (9.5, 0, 10, 0.5), [m1_mA * 1e-3])
    c.rect("Metal2", 0, 2, 10, 2.5)
    c.pin("B", "Metal2", 0.1, 2.25)
    c.port("P2", "Metal2", (9.5, 2, 10, 2.5), [m2_mA * 1e-3])
    return c


for m1, m2, bad in ((0.55, 0.9, "Metal1"), (0.45, 1.1, "Metal2")):
    rc, err, r = run(two_bars("two_" + bad, m1, m2), "two_" + bad)
    C.ok(f"Metal1 at {m1} mA of 0.5, Metal2 at {m2} mA of 1.0: fails on {bad} alone",
         rc == 0 and r["ratio"] > 1.0 and r["worst"]["layer"] == bad and r["over"]["wiring"] == 1, r and r["worst"])


# --- a rail piece strapped by via stacks; one level of the stack at the entry removed ---------------
def strapped(name, drop_level=None):
    """A Metal1 rail piece (0.42 um, 40 um long, not reaching the cell's edges) under a TopMetal1
    strap fed at its ends, joined by two via stacks of 5 x 5 cuts a level (TopVia1 3 x 3): at
    x = 2 um, where 2 mA leaves the rail, and at 38 um."""
    c = synth.Cell(name, (-2, -3, 42, 3))
    c.rect("Metal1", 0, 0, 40, 0.42)
    c.rect("TopMetal1", -1, -2, 41, 2.5)
    c.pin("GND", "TopMetal1", -0.5, 0)
    for x0 in (2.0, 38.0):
        c.rect("Metal1", x0 - 1.2, -0.99, x0 + 1.2, 1.41)
        for m in ("Metal2", "Metal3", "Metal4", "Metal5"):
            c.rect(m, x0 - 1.35, -1.14, x0 + 1.35, 1.56)
        grid = [x0 + 0.45 * k for k in (-2, -1, 0, 1, 2)], [0.21 + 0.45 * k for k in (-2, -1, 0, 1, 2)]
        for via, size in (("Via1", V1), ("Via2", VN), ("Via3", VN), ("Via4", VN)):
            if x0 == 2.0 and via == drop_level:
                continue
            c.cuts(via, grid[0], grid[1], size)
        if not (x0 == 2.0 and drop_level == "TopVia1"):
            c.cuts("TopVia1", [x0 - 0.8, x0, x0 + 0.8], [-0.59, 0.21, 1.01], TV1)
    c.port("load", "Metal1", (1.9, 0.1, 2.1, 0.32), [2e-3])
    return c


rc, err, r = run(strapped("strapped"), "strapped")
C.ok("a rail piece strapped by a stack where its 2 mA enters passes", rc == 0 and r and r["ratio"] <= 1.0,
     r and r["worst"] if rc == 0 else err)
rc, err, r = run(strapped("strapped_cut", "Via2"), "strapped_cut")
C.ok("the same with that stack's Via2 level removed fails (the rail carries the current to the far stack)",
     rc == 0 and r and r["ratio"] > 1.0 and r["worst"]["layer"] == "Metal1", r and r["worst"] if rc == 0 else err)


# --- garbled and missing inputs --------------------------------------------------------------------
good = bar("good", "Metal1", 0.5, [0.2e-3])
gds, ports = good.write(os.path.join(WORK, "garbled"))


def stops(what, gds_=gds, ports_=ports, lim_=LIM, rules_=synth.RULES, process=False):
    """The check on one bad input stops: exit 2, one line, no result (in this process, or as
    make runs it, in a process of its own)."""
    out = os.path.join(WORK, "garbled", "em_%s.json" % what.replace(" ", "_"))
    if process:
        p = subprocess.run([VPY, os.path.join(TOP, "flow", "em_check.py"), "--gds", gds_, "--cell", "good", "--ports",
                            ports_, "--limits", lim_, "--rules", rules_, "--out", out], capture_output=True, text=True)
        code, err = p.returncode, p.stderr.strip()
    else:
        saved = synth.RULES
        synth.RULES = rules_
        code, err, _ = synth.run_check(gds_, "good", ports_, lim_, out)
        synth.RULES = saved
    C.ok(f"{what}: stops with one line, exit 2, no result", code == 2 and len(err.splitlines()) == 1 and not os.path.exists(out),
         "exit %d: %s" % (code, err[-200:]))


def garbled(name, text):
    path = os.path.join(WORK, "garbled", name)
    with open(path, "w") as f:
        f.write(text)
    return path


stops("a missing GDS (the check in a process of its own)", gds_=os.path.join(WORK, "nothing.gds"), process=True)
stops("a missing ports file", ports_=os.path.join(WORK, "nothing.json"))
ptext = open(ports).read()
stops("a ports file cut short", ports_=garbled("cut.json", ptext[: len(ptext) // 2]))
P = json.load(open(ports))
P["ports"][0]["current_A"] = P["ports"][0]["current_A"] + [1e-3]
stops("a port with more currents than states", ports_=garbled("states.json", json.dumps(P)))
P = json.load(open(ports))
del P["ports"][0]["boxes"]
stops("a port without boxes", ports_=garbled("boxes.json", json.dumps(P)))
L2 = json.load(open(LIM))
del L2["metals"]["Metal2"]
stops("limits without Metal2", lim_=garbled("lim.json", json.dumps(L2)))
stops("limits that are no JSON", lim_=garbled("lim2.json", "{ metals"))
R2 = json.load(open(synth.RULES))
del R2["cut_ohm"]["Via2"]
stops("rules without Via2's resistance", rules_=garbled("rules.json", json.dumps(R2)))
P = json.load(open(ports))
P["ports"][0]["boxes"] = [[50, 50, 51, 51]]
code, err, _ = synth.run_check(gds, "good", garbled("off.json", json.dumps(P)), LIM, os.path.join(WORK, "garbled", "off_em.json"))
C.ok("a port on no metal: exit 1, no result", code == 1 and not os.path.exists(os.path.join(WORK, "garbled", "off_em.json")), err)
C.done()
