#!/usr/bin/env python3
"""Check that an RC netlist (flow/rc_netlist.py) holds wire resistance on every net.

  rc_check.py --cell T T.rc.spice

Every net that joins more than one device terminal, or a device terminal and a pin, must
reach each of its terminals through wire resistors (Rw*): a terminal node (<net>_d<dev>)
joined to the rest of its net by no resistor, or a net whose terminals sit on one bare node
(no resistance at all), fails. The substrate (.GLOBAL nets), 0 and the nets rc_netlist.py
names as having no metal (a well joining a diode to its tap) are exempt.
Exit 0 = every net holds its resistors, 1 = a net does not, 2 = bad input: no such file,
no .subckt of the cell, a .subckt not closed by .ends (a file cut short), or a line of it that
is no element this netlist holds (X device, Rw wire resistor, C capacitor, each with its
nodes and a value that reads), said in one line on stderr.
"""
import argparse, os, re, sys


def die(msg, code=2):
    print("rc_check: " + msg, file=sys.stderr)
    sys.exit(code)


NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?", re.I)


def number(text):
    """A SPICE value: 9.72292, 1.2e-16, 0.0501768f."""
    return NUMBER.fullmatch(text) is not None


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("netlist")
    a = ap.parse_args()
    if not os.path.isfile(a.netlist):
        die("no netlist %s" % a.netlist)
    lines, ports, glob, inside, other, closed = [], None, {"0"}, False, False, False
    for raw in open(a.netlist):
        s = raw.rstrip("\n")
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    terms, res = {}, []
    for s in lines:
        t = s.split()
        if s.startswith("* nets without metal (a well): "):
            glob |= set(s.split(": ", 1)[1].split())
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt" and not inside and not other:
            if len(t) > 1 and t[1] == a.cell:
                if ports is not None:
                    die("%s: a second .subckt %s" % (a.netlist, a.cell))
                ports, inside = t[2:], True
            else:
                other = True      # another cell's .subckt: not judged here
        elif k == ".ends" and (inside or other):
            closed, inside, other = closed or inside, False, False
        elif other:
            continue
        elif k == ".global" and not inside:
            glob |= set(t[1:])
        elif inside and k.startswith("x") and len([x for x in t[1:] if "=" not in x]) >= 2:
            for n in [x for x in t[1:] if "=" not in x][:-1]:
                terms.setdefault(n, set()).add(t[0])
        elif inside and k.startswith("rw"):
            if len(t) != 4 or not number(t[3]):
                die("bad resistor line: %s" % s)
            res.append((t[1], t[2]))
        elif inside and k.startswith("c") and len(t) == 4 and number(t[3]):
            continue
        else:
            die("%s: a line it cannot read%s: %s" % (a.netlist, " in .subckt %s" % a.cell if inside else "", s[:80]))
    if ports is None:
        die("%s has no .subckt %s" % (a.netlist, a.cell))
    if not closed:
        die("%s: .subckt %s is not closed by .ends (cut short)" % (a.netlist, a.cell))
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    for x, y in res:
        parent[find(x)] = find(y)
    nets = {}
    for n, cnt in terms.items():
        if n in glob:
            continue
        m = re.match(r"(.+)_d\d+$", n)
        nets.setdefault(m.group(1) if m else n, []).append((n, cnt))
    bad = []
    for net, nodes in sorted(nets.items()):
        pin = net in ports
        devs = set().union(*(c for _, c in nodes))
        if len(devs) + (1 if pin else 0) < 2:
            continue          # one device's terminals and no pin: nothing to join
        if any(n == net for n, _ in nodes):
            bad.append("%s: joins %d devices%s with no resistance" % (net, len(devs), " and its pin" if pin else ""))
            continue
        if len(nodes) + (1 if pin else 0) < 2:
            continue          # every terminal of one device on it: one node
        groups = {find(n) for n, _ in nodes} | ({find(net)} if pin else set())
        if len(groups) > 1:
            bad.append("%s: its terminals are not joined by wire resistors (%d parts)" % (net, len(groups)))
    if bad:
        die("%s: %s" % (a.cell, "; ".join(bad)), 1)
    print("%s: every net joining terminals or a pin holds wire resistance (%d resistors)" % (a.cell, len(res)))


if __name__ == "__main__":
    main()
