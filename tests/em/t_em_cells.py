#!/usr/bin/env python3
"""The electromigration check on the library's own cells (make em), and on damaged copies of them:

- every laid-out cell has its result, a row em-<cell> of the list of figures (reports the same
  ratio, met only at <= 1.0), and its datasheet's section;
- the ports: an rppd head's contact count by area is the head's contacts counted in the GDS
  (an independent count: the PCell's Cont shapes under the head), each npn's ICmax rating is
  3.5 mA x its emitters, read from the kit;
- the rail feeds of the latch supply what its devices draw from each rail (KCL over the
  whole net: the feeds' currents sum to the currents of the ports on it, in every state);
- damaged copies, the same currents: one cut removed from the output driver's worst own via
  array raises its worst cut's current; one via level removed from the divide-by-4's power stack nearest
  its worst rail segment raises that rail's worst ratio (the damage a random draw left
  uncaught before this check);
- garbled inputs of flow/em_ports.py (a device missing from the currents, a cut currents file)
  stop it with no file; a result missing, cut short or without its ratio is "not checked" in the
  table (exit 1) and "not measured", so not met, in the list; the row is met at 1.0, not at 1.0001.
"""
import json
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
TOP = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import pexpy  # noqa: E402
pexpy.reexec()
VPY = pexpy.VPY

sys.path.insert(0, os.path.join(TOP, "tests"))
sys.path.insert(0, os.path.join(TOP, "flow"))
sys.path.append(os.path.join(TOP, "flow", "klayout"))   # last: its array.py is no standard module
import klayout.db as kdb  # noqa: E402
import wiring  # noqa: E402
from testlib import BUILD, Checks, work_dir  # noqa: E402

WORK = work_dir(__file__)
C = Checks()
# the cells it takes apart: a latch, the output drivers, a composed cell with power straps
LATCH, DRIVER, DRIVER2, DIVIDER = "ecl_dlatch_lo", "ecl_outbuf", "ecl_outbuf_2", "ecl_div4"
EM = os.path.join(BUILD, "em")
LIM = os.path.join(BUILD, "em_limits.json")
cells = subprocess.run(["make", "-s", "--no-print-directory", "-C", TOP, "list-cells"], capture_output=True,
                       text=True).stdout.split()
C.ok("make names the laid-out cells", len(cells) > 20, cells)


def result(cell):
    try:
        return json.load(open(os.path.join(EM, cell, "em.json")))
    except (OSError, ValueError):
        return None


# --- every cell: its result, its row, its datasheet ---------------------------------------------
missing = [c for c in cells if result(c) is None]
C.ok("every laid-out cell has its electromigration result", not missing, missing)
# the list as `make figures` wrote it for this build (make test runs it first)
try:
    rows = {r["id"]: r for r in json.load(open(os.path.join(BUILD, "figures", "figures.json")))}
except (OSError, ValueError) as e:
    rows = {}
    C.ok("the list of figures was written", False, e)
for c in cells:
    r = result(c)
    row = rows.get("em-" + c)
    if r is None:
        continue
    C.ok(f"em-{c}: the list shows {r['ratio']:.4g}, {'met' if r['ratio'] <= 1.0 else 'not met'}",
         row is not None and row["measured"] == f"{r['ratio']} ratio" and row["met"] == (r["ratio"] <= 1.0), row)
sheet = os.path.join(BUILD, "docs", "cells", DRIVER + ".md")
C.ok(f"{DRIVER}'s datasheet shows its worst ratio",
     os.path.isfile(sheet) and "%.3f" % result(DRIVER)["ratio"] in open(sheet).read(), sheet)

# --- ports: contacts by area, ratings -------------------------------------------------------------
ports = json.load(open(os.path.join(EM, LATCH, "ports.json")))
rules = json.load(open(os.path.join(BUILD, "rules.json")))["drc_rules"]
ly = kdb.Layout()
ly.read(os.path.join(BUILD, "cells", LATCH, LATCH + ".gds"))
cont = ly.find_layer(*wiring.drawing_layers(["Cont"])["Cont"])
heads = []
for inst in ly.top_cell().each_inst():
    if inst.cell.name.split("$")[0] == "rppd":
        for s in inst.cell.shapes(cont).each():
            heads.append(s.bbox().transformed(inst.trans))
a2 = rules["Cnt_a"] ** 2
items = [it for it in ports["contacts"] if "rppd" in it["id"]]
for b in heads:
    want = b.area() * ly.dbu ** 2 / a2
    got = [it for it in items if abs(it["box"][0] - b.left * ly.dbu) < 1e-6 and abs(it["box"][1] - b.bottom * ly.dbu) < 1e-6]
    C.ok("rppd head contact at %s: %.3f contacts by area" % (b, want),
         len(got) == 1 and abs(got[0]["equivalent"] - want) < 1e-3 and got[0]["cuts"] == 1, got)
C.ok(f"{LATCH}: every rppd head is counted", len(heads) == len(items) and len(heads) > 0, (len(heads), len(items)))
lim = json.load(open(LIM))
npn = [d for d in ports["devices"] if "npn13G2" in d["id"]]
C.ok("every npn's rating is ICmax x Nx", npn and all(abs(d["limit_mA"] - lim["devices"]["npn13G2"]["ic_max_mA_per_emitter"]) < 1e-9
                                                    for d in npn), npn[:2])
out = result(DRIVER2)
pd = json.load(open(os.path.join(EM, DRIVER2, "ports.json")))["devices"]
C.ok(f"{DRIVER2}'s npns (Nx 8) are rated 8 x ICmax",
     any(abs(d["limit_mA"] - 8 * lim["devices"]["npn13G2"]["ic_max_mA_per_emitter"]) < 1e-9 for d in pd), [d["limit_mA"] for d in pd])

# the device's rating reads its largest state: one npn's collector current raised in the first
# state, then in the last (a copy of the currents each), the rating shows it either way
def ports_with(tag, currents):
    out = os.path.join(WORK, tag, "ports.json")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    p = subprocess.run([VPY, os.path.join(TOP, "flow", "em_ports.py"), "--cell", LATCH, "--lvsdb", lvsdb, "--currents",
                        currents, "--limits", LIM, "--rules", os.path.join(BUILD, "rules.json"), "--out", out],
                       capture_output=True, text=True)
    return json.load(open(out)) if p.returncode == 0 else None, p.stderr.strip()


lvsdb = os.path.join(BUILD, "pex", LATCH, "kpex", "{0}__{0}".format(LATCH), LATCH + ".lvsdb.gz")
cur0 = json.load(open(os.path.join(EM, LATCH, "currents_typ.json")))
npn_id = sorted(d for d, v in cur0["devices"].items() if v["model"] == "npn13G2")[0]
for at in (0, len(cur0["states"]) - 1):
    c = json.loads(json.dumps(cur0))
    c["devices"][npn_id]["current_A"][0][at] = 3.0e-3
    path = os.path.join(WORK, "raised_%d.json" % at)
    json.dump(c, open(path, "w"))
    got, err = ports_with("raised_%d" % at, path)
    item = [d for d in (got or {}).get("devices", []) if d["device"] == npn_id]
    C.ok("npn %s's collector at 3 mA in state %d alone: its rating item reads 3 mA there" % (npn_id, at),
         len(item) == 1 and abs(item[0]["current_mA"] - 3.0) < 1e-9 and item[0]["state"] == at, item or err)
    cont = [x for x in (got or {}).get("contacts", []) if x["device"] == npn_id and x["id"].endswith(" C contacts")]
    C.ok("its collector contacts read 3 mA over their count there", len(cont) == 1 and cont[0]["state"] == at and
         abs(cont[0]["current_mA"] * cont[0]["equivalent"] - 3.0) < 1e-2, cont)

# --- KCL: what a rail's feeds supply is what its devices draw ------------------------------------------
r = result(LATCH)
for rail in ("GND", "VEE"):
    feeds = r["nets"][rail]["feeds_mA"]
    on = [p_ for p_ in ports["ports"] if p_.get("net") == rail]
    ok = True
    for s in range(len(ports["states"])):
        drawn = sum(p_["current_A"][s] for p_ in on) * 1e3
        sup = sum(v[s] for v in feeds.values())
        ok &= abs(drawn - sup) < 1e-4 * max(1.0, abs(drawn))
    C.ok(f"{LATCH} {rail}: its feeds supply what its devices draw, in every state", ok and feeds, sorted(feeds))


# --- damaged copies ----------------------------------------------------------------------------------------
def check_copy(cell, gds, tag):
    out = os.path.join(WORK, tag, "em.json")
    p = subprocess.run([VPY, os.path.join(TOP, "flow", "em_check.py"), "--cell", cell, "--gds", gds, "--ports",
                        os.path.join(EM, cell, "ports.json"), "--limits", LIM, "--rules", os.path.join(BUILD, "rules.json"),
                        "--out", out], capture_output=True, text=True)
    return json.load(open(out)) if p.returncode == 0 else None, p.stderr.strip()


def copy_without(cell, layer, boxes, tag):
    """A copy of the cell's GDS with the shapes of one layer whose box is one of boxes (um) removed
    from the top cell: the count removed."""
    ly = kdb.Layout()
    ly.read(os.path.join(BUILD, "cells", cell, cell + ".gds"))
    top = ly.cell(cell)
    li = ly.find_layer(*wiring.kit_layers()[0][layer])
    gone = []
    for s in list(top.shapes(li).each()):
        b = s.bbox()
        if any(abs(b.left * ly.dbu - x0) < 1e-6 and abs(b.bottom * ly.dbu - y0) < 1e-6 for x0, y0 in boxes):
            gone.append(s)
    for s in gone:
        top.shapes(li).erase(s)
    os.makedirs(os.path.join(WORK, tag), exist_ok=True)
    path = os.path.join(WORK, tag, cell + ".gds")
    ly.write(path)
    return path, len(gone)


def cut_boxes(cell, layer, within):
    """Lower-left corners (um) of the top cell's shapes of a layer inside a box (um)."""
    ly = kdb.Layout()
    ly.read(os.path.join(BUILD, "cells", cell, cell + ".gds"))
    li = ly.find_layer(*wiring.kit_layers()[0][layer])
    out = []
    for s in ly.cell(cell).shapes(li).each():
        b = s.bbox()
        x0, y0, x1, y1 = (v * ly.dbu for v in (b.left, b.bottom, b.right, b.top))
        if x0 >= within[0] - 1e-6 and y0 >= within[1] - 1e-6 and x1 <= within[2] + 1e-6 and y1 <= within[3] + 1e-6:
            out.append((x0, y0))
    return sorted(out)


base = result(DRIVER)
arrays = [e for e in base["elements"] if e["kind"] == "via" and e["cuts"] > 1 and not e["rail"]]
worst = max(arrays, key=lambda e: e["ratio"])
cuts_in = cut_boxes(DRIVER, worst["layer"], worst["box"])
gds, n = copy_without(DRIVER, worst["layer"], cuts_in[:1], "outbuf_cut")
dam, err = check_copy(DRIVER, gds, "outbuf_cut")
same = [e for e in (dam or {}).get("elements", []) if e["kind"] == "via" and e["layer"] == worst["layer"]
        and e["cuts"] == worst["cuts"] - 1 and e["net"] == worst["net"]]
C.ok("%s, one cut of its worst %s array (%d cuts, %.3f mA in its worst) removed: the rest carry more"
     % (DRIVER, worst["layer"], worst["cuts"], worst["current_mA"]),
     n == 1 and dam and same and max(e["current_mA"] for e in same) > worst["current_mA"] and dam["ratio"] >= base["ratio"],
     [(e["cuts"], e["current_mA"]) for e in same] or err)

# the divide-by-4: the power stack nearest its worst rail segment loses one via level
div = result(DIVIDER)
rails = [e for e in div["elements"] if e["kind"] == "wire" and e["rail"] and e["layer"] == "Metal1"]
wr = max(rails, key=lambda e: e["ratio"])
stacks = [e for e in div["elements"] if e["kind"] == "via" and e["layer"] == "Via2" and e["net"] == wr["net"]]
cx = (wr["box"][0] + wr["box"][2]) / 2
near = min(stacks, key=lambda e: abs((e["box"][0] + e["box"][2]) / 2 - cx)) if stacks else None
if near is None:
    C.ok("%s has power stacks on %s" % (DIVIDER, wr["net"]), False, [e["layer"] for e in div["elements"] if e["kind"] == "via"][:10])
else:
    gds, n = copy_without(DIVIDER, "Via2", cut_boxes(DIVIDER, "Via2", near["box"]), "div4_stack")
    dam, err = check_copy(DIVIDER, gds, "div4_stack")
    after = max((e for e in (dam or {}).get("elements", []) if e["kind"] == "wire" and e["rail"] and e["net"] == wr["net"]
                 and e["layer"] == "Metal1"), key=lambda e: e["ratio"], default=None)
    C.ok("%s, the Via2 level of its %s stack at x %.1f um removed (%d cuts): its worst %s rail segment carries more"
         % (DIVIDER, wr["net"], (near["box"][0] + near["box"][2]) / 2, n, wr["net"]),
         n > 0 and after is not None and after["ratio"] > wr["ratio"], (wr["ratio"], after and after["ratio"], err))

# --- the table and the list on a missing or garbled result: never a pass, never a zero ------------------
import em_table  # noqa: E402
fake = os.path.join(WORK, "build")
os.makedirs(os.path.join(fake, "em", LATCH), exist_ok=True)
good = json.load(open(os.path.join(EM, LATCH, "em.json")))
for tag, text in (("missing", None), ("cut short", json.dumps(good)[:500]), ("without its ratio",
                  json.dumps({k: v for k, v in good.items() if k != "ratio"}))):
    path = os.path.join(fake, "em", LATCH, "em.json")
    if os.path.exists(path):
        os.remove(path)
    if text is not None:
        open(path, "w").write(text)
    r, why = em_table.read(fake, LATCH)
    C.ok(f"em_table reads a result {tag} as not checked", r is None and why, why)
    out = os.path.join(WORK, "table.md")
    p = subprocess.run([sys.executable, os.path.join(TOP, "flow", "em_table.py"), "--build", fake, "--out", out, LATCH],
                       capture_output=True, text=True)
    C.ok(f"the table with a result {tag}: exit 1, the cell's row says not checked",
         p.returncode == 1 and os.path.isfile(out) and "not checked" in open(out).read(), p.stderr.strip())
    sys.argv = ["figures"]
    import figures  # noqa: E402
    v, note = figures.em_ratio(fake, LATCH)
    C.ok(f"the list's row with a result {tag}: not measured, so not met", v is None and "not measured" in note, note)

# the row's verdict at its limit: a ratio of exactly 1.0 is met, one just past it is not
row = [r_ for r_ in figures.em_rows(figures.SPEC) if r_["id"] == "em-" + LATCH]
C.ok("em-%s: 1.0 met, 1.0001 not met" % LATCH, len(row) == 1 and figures.judge(row[0], 1.0) and not figures.judge(row[0], 1.0001),
     row)

# --- em_ports on garbled input -----------------------------------------------------------------------------
cur = os.path.join(EM, LATCH, "currents_typ.json")


def ports_stop(tag, currents, code):
    out = os.path.join(WORK, tag, "ports.json")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    p = subprocess.run([VPY, os.path.join(TOP, "flow", "em_ports.py"), "--cell", LATCH, "--lvsdb", lvsdb,
                        "--currents", currents, "--limits", LIM, "--rules", os.path.join(BUILD, "rules.json"), "--out", out],
                       capture_output=True, text=True)
    C.ok(f"em_ports, {tag}: exit {code}, one line, no file", p.returncode == code and len(p.stderr.strip().splitlines()) == 1
         and not os.path.exists(out), f"exit {p.returncode}: {p.stderr.strip()}")


c = json.load(open(cur))
del c["devices"][sorted(c["devices"])[0]]
path = os.path.join(WORK, "one_less.json")
json.dump(c, open(path, "w"))
ports_stop("a device missing from the currents", path, 1)
text = open(cur).read()
path = os.path.join(WORK, "cut.json")
open(path, "w").write(text[: len(text) // 3])
ports_stop("a currents file cut short", path, 2)
ports_stop("no currents file", os.path.join(WORK, "none.json"), 2)
C.done()
