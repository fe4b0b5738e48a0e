#!/usr/bin/env python3
"""Where each device's DC current enters a cell's wiring, for the electromigration check.

  em_ports.py --cell T --lvsdb K.lvsdb.gz --currents C1.json [C2.json ...] --limits L.json
              --rules R.json --out P.json

The devices and their terminals' shapes: kpex's layout database of the cell (the one the RC
extraction reads, flow/rc_netlist.py: its device ids are the XPEX<id> of the RC netlist).
The currents: sim/em_currents.py on that RC netlist, one file per corner (every input and
stored state; the states of all files are taken together).
For each device and each net it touches (the substrate aside), a port (P.json "ports"): the
sum of its terminals' currents on that net in every state, entering the net's Metal1 over
- the device's contacts on that net (Cont, inside the device), and
- an npn's emitter windows (EmWind) under that net's Metal1 (the emitter has no Cont),
spread by area. A terminal whose current never reaches I_FLOOR (a tap, a capacitor, a diode's
leakage) gets none. Besides, the items the check reports with the kit's devices:
- "contacts": each port's contacts. A contact bar (the npn13G2 PCell's collector and base
  contacts are bars up to 1.65 um long) counts as its area over the area of one drawn contact
  (the deck's Cnt_a squared), the plug cross-section that carries the current; the current
  per such contact against the kit's limit per contact (section 2.15);
- "devices": each npn's collector current against NPN13G2_ICMAX times its emitter count, each
  rppd's current against the PCell's Imax per um of width (em_limits.py).
Exit 0 = written, 1 = the currents are not this layout's (a device missing on either side),
2 = bad input. Nothing is half-written.
"""
import argparse, json, os, sys


def die(msg, code=2):
    print("em_ports: " + msg, file=sys.stderr)
    sys.exit(code)


try:
    import klayout.db as kdb
except ImportError as e:
    die("needs the klayout module: %s" % e)

# A terminal whose current stays below this in every state carries none the check could see
# (a tap's or a diode's leakage, a capacitor at DC): 1 nA, a millionth of a latch tail
I_FLOOR = 1e-9
SUBSTRATE = "sub!"


def read_json(path, what):
    try:
        return json.load(open(path))
    except (OSError, ValueError) as e:
        die("cannot read the %s %s: %s" % (what, path, e))


def layer(l2n, name):
    idx = {l2n.layer_name(i): i for i in l2n.layer_indexes()}
    if name not in idx:
        die("the layout database has no layer %s" % name)
    return l2n.layer_by_index(idx[name])


def boxes_um(region, dbu):
    out = []
    for p in region.merged().each():
        for t in p.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = t.bbox()
            out.append([round(b.left * dbu, 4), round(b.bottom * dbu, 4), round(b.right * dbu, 4), round(b.top * dbu, 4)])
    return sorted(out)


def currents(paths):
    """(state labels, corners, {device id: {"model", "params", "current_A": [[per state] per position]}})."""
    labels, corners, devs = [], [], None
    for path in paths:
        c = read_json(path, "currents")
        try:
            n = len(c["states"])
            corner = c["corner"]
            for k, s in enumerate(c["states"]):
                ins = " ".join("%s%d" % kv for kv in sorted(s.get("inputs", {}).items())) or "DC"
                labels.append("%s #%d %s" % (corner, k, ins))
            corners.append(corner)
            if devs is None:
                devs = {d: {"model": v["model"], "params": v.get("params", {}),
                            "current_A": [[] if x is not None else None for x in v["current_A"]]}
                        for d, v in c["devices"].items()}
            if set(devs) != set(c["devices"]):
                die("%s names other devices than %s" % (path, paths[0]), 1)
            for d, v in c["devices"].items():
                for pos, xs in enumerate(v["current_A"]):
                    if xs is None:
                        continue
                    if len(xs) != n or not all(isinstance(x, (int, float)) for x in xs):
                        die("%s: device %s terminal %d has %d currents for %d states" % (path, d, pos, len(xs), n))
                    devs[d]["current_A"][pos] += xs
        except (KeyError, TypeError, IndexError) as e:
            die("the currents %s do not read: %s" % (path, e))
    return labels, corners, devs


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--lvsdb", required=True)
    ap.add_argument("--currents", required=True, nargs="+")
    ap.add_argument("--limits", required=True)
    ap.add_argument("--rules", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    for f in [a.lvsdb, a.limits, a.rules] + a.currents:
        if not os.path.isfile(f):
            die("no input %s" % f)
    lim = read_json(a.limits, "limits")
    rules = read_json(a.rules, "rules")
    try:
        cnt_a = float(rules["drc_rules"]["Cnt_a"])
        cont_mA = float(lim["cuts"]["Cont"]["mA_per_cut"])
        icmax = float(lim["devices"]["npn13G2"]["ic_max_mA_per_emitter"])
        rppd_mA_um = float(lim["devices"]["rppd"]["i_max_mA_per_um"])
    except (KeyError, TypeError, ValueError) as e:
        die("the limits or rules do not read: %s" % e)
    labels, corners, devs = currents(a.currents)
    S = len(labels)

    l2n = kdb.LayoutVsSchematic()
    try:
        l2n.read(a.lvsdb)
    except Exception as e:
        die("cannot read %s: %s" % (a.lvsdb, str(e).splitlines()[0]))
    dbu = l2n.internal_layout().dbu
    top = l2n.netlist().circuit_by_name(a.cell)
    if top is None:
        die("%s holds no circuit %s" % (a.lvsdb, a.cell))
    cont_l, emw_l, m1_l = layer(l2n, "cont_drw"), layer(l2n, "emwind_drw"), layer(l2n, "metal1_con")
    poly_l = layer(l2n, "poly_con")

    ports, contacts, ratings, seen = [], [], [], set()
    for d in top.each_device():
        did = d.expanded_name().lstrip("$")
        cls = d.device_class().name
        if did not in devs and cls.lower().startswith("cap_"):
            continue      # kpex writes a MIM capacitor as a plain capacitance: no DC current, no device line
        if did not in devs:
            die("device %s (%s) of the layout is not in the currents" % (did, cls), 1)
        seen.add(did)
        cur = devs[did]["current_A"]
        params = {p.name: d.parameter(p.id()) for p in d.device_class().parameter_definitions()}
        tdefs = d.device_class().terminal_definitions()
        by_net, body = {}, kdb.Region()
        for t in tdefs:
            net = d.net_for_terminal(t.id())
            if net is None or net.expanded_name() == SUBSTRATE:
                continue
            if t.id() >= len(cur) or cur[t.id()] is None:
                die("device %s (%s) terminal %s has no current in the currents" % (did, cls, t.name), 1)
            T = by_net.setdefault(net.cluster_id, (net, [], kdb.Region()))
            T[1].append(t)
            for tr in net.each_terminal():
                if tr.device().id() == d.id() and tr.terminal_id() == t.id():
                    for _, reg in l2n.shapes_of_terminal(tr).items():
                        body += reg
                        T[2].insert(reg)
        body = kdb.Region(body.bbox())
        for cid, (net, ts, T) in sorted(by_net.items()):
            i_net = [sum(cur[t.id()][s] for t in ts) for s in range(S)]
            if max(abs(x) for x in i_net) < I_FLOOR:
                continue
            cont_net = l2n.shapes_of_net(net, cont_l, True)
            win = kdb.Region()
            if cls.lower().startswith("npn"):
                # C and B: the bars inside the device; E: its windows under the net's Metal1
                cont = cont_net & body
                win = emw_l.dup() & body & l2n.shapes_of_net(net, m1_l, True)
            elif cls.lower().startswith(("rppd", "rsil", "rhigh")):
                # a resistor's terminal is its head: the contacts on the poly the terminal touches
                cont = cont_net.interacting(l2n.shapes_of_net(net, poly_l, True).interacting(T))
            else:
                cont = cont_net.interacting(T)
            boxes = boxes_um(cont + win, dbu)
            names = [t.name for t in ts]
            pid = "XPEX%s %s %s" % (did, cls, "/".join(names))
            if not boxes:
                die("%s: %s carries current but has no contact or emitter window on its net" % (a.cell, pid), 1)
            ports.append({"id": pid, "device": did, "class": cls, "terminals": names, "net": net.expanded_name(),
                          "layer": "Metal1", "boxes": boxes, "current_A": i_net})
            if not cont.is_empty():
                eq = cont.area() * dbu * dbu / (cnt_a * cnt_a)
                worst = max(range(S), key=lambda s: abs(i_net[s]))
                bb = cont.bbox()
                contacts.append({"id": pid + " contacts", "device": did, "cuts": cont.count(), "equivalent": round(eq, 3),
                                 "current_mA": abs(i_net[worst]) * 1e3 / eq, "limit_mA": cont_mA,
                                 "state": worst, "net": net.expanded_name(),
                                 "box": [round(v * dbu, 3) for v in (bb.left, bb.bottom, bb.right, bb.top)]})
        # the device's own rating, where the kit gives one
        names = {t.name: t.id() for t in tdefs}
        if cls.lower() == "npn13g2" and "C" in names:
            ic = cur[names["C"]]
            worst = max(range(S), key=lambda s: abs(ic[s]))
            nx = float(params.get("Nx", 1.0)) * float(params.get("m", 1.0))
            ratings.append({"id": "XPEX%s npn13G2 Ic (Nx=%g)" % (did, nx), "device": did, "what": "NPN13G2_ICMAX x Nx",
                            "current_mA": abs(ic[worst]) * 1e3, "limit_mA": icmax * nx, "state": worst})
        elif cls.lower() == "rppd":
            ir = cur[tdefs[0].id()]
            worst = max(range(S), key=lambda s: abs(ir[s]))
            w = float(params.get("w", 0.0)) * float(params.get("m", 1.0))
            ratings.append({"id": "XPEX%s rppd (w=%g um)" % (did, w), "device": did, "what": "rppdG2_ipspec x w",
                            "current_mA": abs(ir[worst]) * 1e3, "limit_mA": rppd_mA_um * w, "state": worst})
    extra = sorted(set(devs) - seen)
    if extra:
        die("device(s) %s of the currents are not in the layout" % ", ".join(extra), 1)
    out = {"cell": a.cell, "states": labels, "corners": corners, "ports": ports, "contacts": contacts,
           "devices": ratings, "i_floor_A": I_FLOOR,
           "sources": {"lvsdb": os.path.basename(a.lvsdb), "currents": [os.path.basename(c) for c in a.currents]}}
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out + ".tmp", "w") as f:
        json.dump(out, f, indent=1, sort_keys=True)
        f.write("\n")
    os.replace(a.out + ".tmp", a.out)


if __name__ == "__main__":
    main()
