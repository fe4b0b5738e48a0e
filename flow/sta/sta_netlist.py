#!/usr/bin/env python3
"""A composed cell as a netlist of library cells, for OpenSTA, written from its schematic
netlist (build/netlist/<cell>.spice), never typed: every instance of a cell that has a
Liberty view keeps its name and nets; its own emitter followers (npn13G2 named QL<k>, with
their pull-downs; sim/circuits.py clock_follower) are no library cell, so each pair of them
(k = 1, 2; 3, 4; ...) becomes one instance of the library's clock buffer (the cell whose
recipe has ROLE "clock-buffer": the same job, CML level down to clock level); the tap and
the power pins are left out. Port directions are the cell's Verilog model's.

  sta_netlist.py --cell C --netlist build/netlist/C.spice --out build/sta/C_sta.v
Exit 2 on bad input (one line, nothing written).
"""
import argparse
import os
import re
import sys

TOP = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(TOP, "sim"))
import cells  # noqa: E402

POWER = {"VBIAS", "GND", "VEE"}


def die(msg):
    print("sta_netlist: " + msg, file=sys.stderr)
    sys.exit(2)


def subckts(path):
    """name -> (ports, [(instance, nodes, ref)])"""
    out, cur, lines = {}, None, []
    for raw in open(path):
        s = raw.rstrip("\n")
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    for s in lines:
        t = s.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            out[cur] = ([p for p in t[2:] if "=" not in p], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur and t[0][0] in "xX":
            toks = [x for x in t[1:] if "=" not in x]
            out[cur][1].append((t[0], toks[:-1], toks[-1]))
    return out


def directions(cell):
    path = os.path.join(TOP, "cells", cell, cell + ".v")
    found = re.findall(r"\b(input|output)\s+(\w+)", open(path).read())
    if not found:
        die("%s declares no ports" % path)
    return {p: d for d, p in found}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    if not os.path.isfile(a.netlist):
        die("no netlist %s" % a.netlist)
    subs = subckts(a.netlist)
    if a.cell not in subs:
        die("%s has no .subckt %s" % (a.netlist, a.cell))
    try:
        timed = {r.name for r in cells.recipes() if r.LIBERTY}
        buf = cells.with_role("clock-buffer")
        dirs = directions(a.cell)
    except cells.RecipeError as e:
        die(str(e))
    bufpins = [p for p in subs[buf][0] if p not in POWER] if buf in subs else ["A", "AN", "Y", "YN"]
    ports, elems = subs[a.cell]
    lines, follow, wires = [], {}, set()
    for inst, nodes, ref in elems:
        if ref in timed:
            cp = subs[ref][0]
            pins = [(p, n) for p, n in zip(cp, nodes) if p not in POWER]
            wires |= {n for _, n in pins}
            lines.append("  %s %s (%s);" % (ref, inst.lower(), ", ".join(".%s(%s)" % (p, n) for p, n in pins)))
        elif ref.lower() == "npn13g2" and re.fullmatch(r"XQL\d+", inst, re.I):
            c, b, e = nodes[:3]
            if c != "GND":
                die("%s: follower %s has its collector on %s, not GND" % (a.cell, inst, c))
            follow[int(inst[3:])] = (b, e)
        elif ref not in ("npn13G2", "rppd", "ptap1") and ref.lower() not in ("npn13g2", "rppd", "ptap1"):
            die("%s: instance %s of %s is neither a library cell with a Liberty view nor a follower" % (a.cell, inst, ref))
    ks = sorted(follow)
    if len(ks) % 2:
        die("%s: an odd number of followers (%s)" % (a.cell, ks))
    for i in range(0, len(ks), 2):
        (b1, e1), (b2, e2) = follow[ks[i]], follow[ks[i + 1]]
        nets = dict(zip(bufpins, (b1, b2, e1, e2)))
        wires |= set(nets.values())
        lines.append("  %s xf%d (%s);" % (buf, i // 2 + 1, ", ".join(".%s(%s)" % kv for kv in nets.items())))
    sig = [p for p in ports if p not in POWER]
    missing = [p for p in sig if p not in dirs]
    if missing:
        die("%s: the Verilog model gives no direction for %s" % (a.cell, ", ".join(missing)))
    ins = [p for p in sig if dirs[p] == "input"]
    outs = [p for p in sig if dirs[p] == "output"]
    inner = sorted(wires - set(sig))
    text = ["// %s as a netlist of library cells for OpenSTA, written by flow/sta/sta_netlist.py from its" % a.cell,
            "// schematic netlist: its follower pairs are %s instances (xf<n>), the same job." % buf,
            "module %s_sta (%s);" % (a.cell, ", ".join(sig)),
            "  input %s;" % ", ".join(ins), "  output %s;" % ", ".join(outs)]
    if inner:
        text.append("  wire %s;" % ", ".join(inner))
    text += lines + ["endmodule"]
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out + ".tmp", "w") as f:
        f.write("\n".join(text) + "\n")
    os.replace(a.out + ".tmp", a.out)


if __name__ == "__main__":
    main()
