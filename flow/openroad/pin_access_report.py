"""Per-pin access points found by OpenROAD's detailed router (its `pin_access` step).

usage: openroad -python -no_splash -exit pin_access_report.py DB.odb REPORT.txt [MIN]
One line per signal pin of every instance: instance/pin, master, orientation, number of
access points (summed over the pin's PORTs); then a summary. Exit 1 if a connected signal
pin has fewer than MIN (default 2) access points.

The router computes access points once per unique instance (master + orientation +
offset to the tracks) and stores them per master pin and pin-access index; the database's
Python API gives every access point with its master pin but not its index. When a master
has a single index in the block (the usual case here) the count is exact; when it has
several, the access points of all its indexes are summed and the pin must reach MIN times
the number of indexes (stated in the report line as "xN").
"""
import collections
import os
import sys

import odb


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: pin_access_report.py DB.odb REPORT.txt [MIN]")
    path, out = sys.argv[1], sys.argv[2]
    need = int(sys.argv[3]) if len(sys.argv) > 3 else 2
    db = odb.dbDatabase.create()
    odb.read_db(db, path)
    block = db.getChip().getBlock()
    per_mpin = collections.Counter()
    for ap in block.getAccessPoints():
        mpin = ap.getMPin()
        if mpin is not None:
            mterm = mpin.getMTerm()
            per_mpin[(mterm.getMaster().getName(), mterm.getName())] += 1
    indexes = collections.defaultdict(set)
    for inst in block.getInsts():
        indexes[inst.getMaster().getName()].add(inst.getPinAccessIdx())
    lines, low, pins, least = [], [], 0, None
    for inst in sorted(block.getInsts(), key=lambda i: i.getName()):
        master = inst.getMaster().getName()
        nidx = len(indexes[master])
        for iterm in inst.getITerms():
            mterm = iterm.getMTerm()
            if mterm.getSigType() != "SIGNAL" or iterm.getNet() is None:
                continue
            n = per_mpin[(master, mterm.getName())]
            pins += 1
            per = n / nidx
            least = per if least is None else min(least, per)
            tag = f" x{nidx}" if nidx > 1 else ""
            lines.append(f"{inst.getName()}/{mterm.getName()} {master} {inst.getOrient()} {n}{tag}")
            if n < need * nidx:
                low.append(lines[-1])
    # written whole, then renamed: a run that stops leaves no report, never half of one; the
    # last line counts the rows (flow/openroad/block_status.py holds the two against each other)
    with open(out + ".tmp", "w") as f:
        f.write("# instance/pin master orientation access_points (from the router's pin_access)\n")
        f.write("\n".join(lines) + "\n")
        f.write(f"# {pins} connected signal pins, fewest access points {least}, "
                f"{len(low)} below {need}\n")
    os.replace(out + ".tmp", out)
    print(f"pin access: {pins} connected signal pins, fewest access points {least}, {len(low)} below {need}")
    for line in low:
        print(f"  below {need}: {line}")
    sys.exit(1 if low or pins == 0 else 0)


main()
