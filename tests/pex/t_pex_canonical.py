#!/usr/bin/env python3
"""One layout gives one C-only netlist: kpex's LVS numbers unlabelled nets differently from run
to run, and flow/pex_netlist.py numbers them canonically. kpex's own netlist of ecl_div2 with
its unlabelled nets renumbered (reversed) and its capacitors reordered, each with its nodes
swapped, converts to the same bytes as the original; the same netlist with one capacitance
changed does not (the comparison can fail)."""
import os, re, sys

TOP = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BUILD = os.path.join(TOP, "build")
CELL = "ecl_div2"
src = open(os.path.join(TOP, "flow", "pex_netlist.py")).read().replace('\nif __name__ == "__main__":', "\nif False:")
pex = {}
exec(compile(src, "pex_netlist.py", "exec"), pex)


def renumbered(text):
    """Unlabelled nets ($N) numbered in reverse, capacitor lines reversed, their nodes swapped."""
    nets = sorted(set(re.findall(r"\\\$(\d+)", text)), key=int)
    back = {n: str(len(nets) - i) for i, n in enumerate(nets)}
    text = re.sub(r"\\\$(\d+)", lambda m: "\\$" + back[m.group(1)], text)
    lines = text.split("\n")
    caps = [i for i, l in enumerate(lines) if re.match(r"C\S* \S+ \S+ \S+$", l)]
    swapped = [re.sub(r"^(C\S*) (\S+) (\S+) ", r"\1 \3 \2 ", lines[i]) for i in caps]
    for i, l in zip(caps, reversed(swapped)):
        lines[i] = l
    return "\n".join(lines), len(nets), len(caps)


def main():
    raw = os.path.join(BUILD, "pex", CELL, "kpex", "%s__%s" % (CELL, CELL), "%s_k25d_pex_netlist.spice" % CELL)
    sch = os.path.join(BUILD, "netlist", CELL + ".spice")
    for f in (raw, sch):
        if not os.path.isfile(f):
            print("FAIL no %s (make pex)" % f)
            sys.exit(1)
    sys.path.insert(0, os.path.join(TOP, "tests"))
    from testlib import work_dir
    work = work_dir(__file__)
    text = open(raw).read()
    other, n_nets, n_caps = renumbered(text)
    changed = re.sub(r"(?m)^(C\S* \S+ \S+ )(\S+)$", lambda m: m.group(1) + "9.99f", text, count=1)
    outs = []
    for tag, t in (("orig", text), ("renumbered", other), ("changed", changed)):
        path = os.path.join(work, tag + ".spice")
        open(path, "w").write(t)
        outs.append(pex["convert"](path, CELL, sch, "kpex"))
    bad = []
    if n_nets < 5 or n_caps < 20:
        bad.append("only %d unlabelled nets and %d capacitors to renumber" % (n_nets, n_caps))
    if other == text:
        bad.append("the renumbered input equals the original")
    if outs[1] != outs[0]:
        diff = [(a, b) for a, b in zip(outs[0].split("\n"), outs[1].split("\n")) if a != b]
        bad.append("a renumbering of kpex's nets gives another netlist (%d lines differ, first: %s | %s)"
                   % (len(diff), diff[0][0] if diff else "", diff[0][1] if diff else ""))
    if outs[2] == outs[0]:
        bad.append("a changed capacitance gives the same netlist")
    for b in bad:
        print("FAIL " + b)
    if not bad:
        print("ok   %s: %d unlabelled nets renumbered and %d capacitors reordered give the same netlist; "
              "a changed capacitance does not" % (CELL, n_nets, n_caps))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
