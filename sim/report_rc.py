#!/usr/bin/env python3
"""Schematic / C-only / RC per cell, the extracted resistances, and the RC benches per corner
(flow/rc.mk, `make sim-rc`). Reads build/sim, build/sim-pex, build/sim-rc (result.json per
cell and corner, held against its exit code: sim/verdict.py) and build/rc/<cell>/rc.json.
Exit 1 if an RC bench failed or (without --partial; with it, one of --expect) is missing, and
always when a bench has no verdict of its own run (crashed, stopped, garbled); a bench that
did not run is shown as not run, never as passed."""
import argparse, json, os, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import verdict  # noqa: E402  (a bench's result held against its exit code)

FIG = [("swing mVpp", "swing_diff_mVpp"), ("I(VEE) mA", "i_vee_mA"), ("t CK/D->Q ps", "t_in_to_q_ps"),
       ("max GHz or Gb/s", "fmax_GHz"), ("worst VCE V", "vce_max")]


def load(d, cell, corner):
    """The bench's verdict (sim/verdict.py), or None when its folder holds no trace of a run."""
    run = os.path.join(d, "%s_%s" % (cell, corner))
    if not os.path.isdir(run):
        return None
    return verdict.read_bench(run, cell, corner)[0]


def cpu(d, cell, corner):
    p = os.path.join(d, "%s_%s" % (cell, corner), "cpu.txt")
    try:
        return sum(float(x) for x in open(p).read().strip().splitlines()[-1].split("+"))
    except (OSError, ValueError, IndexError):
        return None


def fig(r, key):
    if not r or r.get("verdict_error"):
        return "-"   # no verdict of its own run: no figure either
    v = r.get("figures", {}).get(key)
    return "-" if v is None else str(v)


def resist(rcdir, cell):
    """(tail E->RT ohm, tail C->pair emitters ohm, other emitter nets ohm, worst ohm, worst net)."""
    try:
        j = json.load(open(os.path.join(rcdir, cell, "rc.json")))
    except (OSError, ValueError):
        return None
    nets = j.get("nets", {})
    w = lambda n: nets.get(n, {}).get("worst_ohm", 0.0)
    te = [t["emitter_net"] for t in j.get("tails", [])]
    tc = [t["collector_net"] for t in j.get("tails", [])]
    other = [n for n in j.get("emitter_nets", []) if n not in te and n not in tc]
    worst = max(nets.items(), key=lambda kv: kv[1]["worst_ohm"]) if nets else (None, {"worst_ohm": 0.0})
    f = lambda xs: "%.1f" % max(w(n) for n in xs) if xs else "-"
    # a rail: from where it is fed (both side edges, a composed cell's straps) to its farthest device terminal
    rail = lambda n: "%.1f" % max(nets[n]["pin_ohm"].values()) if nets.get(n, {}).get("pin_ohm") else "-"
    return (f(te), f(tc), f(other), "%.1f" % worst[1]["worst_ohm"], worst[0] or "-", j.get("resistors", 0),
            "%s / %s" % (rail("GND"), rail("VEE")))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--sch", required=True)
    ap.add_argument("--pex", required=True)
    ap.add_argument("--rcsim", required=True)
    ap.add_argument("--rc", required=True)
    ap.add_argument("--cells", required=True)
    ap.add_argument("--corners", required=True)
    ap.add_argument("--md")
    ap.add_argument("--partial", action="store_true", help="benches not run are listed, not failed")
    ap.add_argument("--expect", default=None,
                    help="with --partial: the cell_corner benches that must have run (the sample); one without "
                         "a verdict of its own run fails")
    ap.add_argument("--table-only", action="store_true", help="write the table; failed benches do not fail this step "
                    "(one without a verdict of its own run does)")
    a = ap.parse_args()
    cells, corners = a.cells.split(), a.corners.split()
    out = ["## Schematic / C-only / RC (typ and wcs, 27 C, VEE -2.7 V)", "",
           "Resistances from build/rc/<cell>/rc.json (worst resistance between two ports of a net: device "
           "terminals and pins): tail E = the tail's emitter to its degeneration resistor; tail C = the tail's "
           "collector to the emitters of the pair above it; other E = the worst other net holding an npn emitter; "
           "rail = from where GND / VEE is fed (the cell's side edges; a composed cell's power straps too) to its "
           "farthest device terminal.",
           "",
           "| cell | corner | " + " | ".join("%s sch / C / RC" % h for h, _ in FIG)
           + " | wire R | tail E ohm | tail C ohm | other E ohm | rail GND / VEE ohm | worst ohm (net) |",
           "|" + "---|" * (len(FIG) + 8)]
    for c in cells:
        r = resist(a.rc, c)
        for k in ("typ", "wcs"):
            s, x, y = load(a.sch, c, k), load(a.pex, c, k), load(a.rcsim, c, k)
            cols = []
            for _, key in FIG:
                v = (fig(s, key), fig(x, key), fig(y, key))
                cols.append("-" if v == ("-", "-", "-") else " / ".join(v))
            rr = ("%d" % r[5], r[0], r[1], r[2], r[6], "%s (%s)" % (r[3], r[4])) if r else ("-",) * 6
            out.append("| %s | %s | %s | %s |" % (c, k, " | ".join(cols), " | ".join(rr)))
    out += ["", "## RC benches per corner", "",
            "typ/wcs: 27 C, VEE -2.7 V, VBIAS ideal (sim/run.py as for the schematic); the others "
            "(sim/corners.py): fast = hbt_bcs/res_bcs/cap_bcs -40 C, slow = hbt_wcs/res_wcs/cap_wcs 125 C, "
            "typ_* 27 C; _vl / _vh = VEE -2.565 / -2.835 V (-2.7 V +- 5 %); VBIAS from the RC-extracted "
            "ecl_biasref.", "",
            "| cell | corner | " + " | ".join(h for h, _ in FIG) + " | verdict |",
            "|" + "---|" * (len(FIG) + 3)]
    expect = set(a.expect.split()) if a.expect is not None else None
    bad, missing, broken, fails, total = 0, 0, 0, [], 0.0
    for c in cells:
        for k in corners:
            y = load(a.rcsim, c, k)
            must = expect is None or "%s_%s" % (c, k) in expect
            if y is None and not must:
                missing += 1
                continue
            if y is None:
                y = verdict.failed("not run (no %s_%s in %s)" % (c, k, a.rcsim))
            why = y.get("verdict_error")
            broken += bool(why)
            nf = sorted(n for n, v in y["checks"].items() if not v["ok"])
            if nf or not y.get("pass"):
                bad += 1
                fails += ["%s %s: %s: %s" % (c, k, n, y["checks"][n]["detail"]) for n in nf]
                fails += ["%s %s: %s" % (c, k, why)] if why else []
            total += cpu(a.rcsim, c, k) or 0
            out.append("| %s | %s | %s | %s |" % (c, k, " | ".join(fig(y, key) for _, key in FIG),
                                                "PASS" if not nf and y.get("pass") else
                                                "FAIL " + ", ".join(nf + ([why] if why else []))))
    if a.partial and missing:
        out.append("\n%d cell/corner pairs not run in this build (sampled)." % missing)
    if fails:
        out += ["", "Failed checks (RC):", ""] + ["- " + f for f in fails]
    text = "\n".join(out) + "\n"
    print(text)
    if a.md:
        os.makedirs(os.path.dirname(os.path.abspath(a.md)), exist_ok=True)
        with open(a.md + ".tmp", "w") as f:
            f.write(text)
        os.replace(a.md + ".tmp", a.md)
    print("%d RC benches failed, %d not run; CPU time %.0f s (one core, sum of the benches)" % (bad, missing, total))
    if broken:
        # a bench that crashed, was stopped or left no verdict of its own run is not a figure
        # not met: the table is written, and the step fails
        print("%d RC benches have no verdict of their own run (see the table)" % broken, file=sys.stderr)
        sys.exit(1)
    sys.exit(0 if a.table_only else 1 if bad or (missing and not a.partial) else 0)


if __name__ == "__main__":
    main()
