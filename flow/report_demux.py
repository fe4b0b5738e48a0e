#!/usr/bin/env python3
"""`make report`: reports/demux_report.md (committed) and eye diagrams (build/report/*.png)
from the extracted benches' results (build/sim-pex) at typ: per slice its maximum rate or
toggle frequency, swing, current, delay and power; per DEMUX its maximum rate at eye
centre, power and energy per bit; the divide chain's current spent in its followers; and
the paper's figures beside ours. Comparisons, never pass marks. Standard library only.

  python3 flow/report_demux.py --pex build/sim-pex --out reports/demux_report.md --png build/report
Exit 2 when a result it needs is missing."""
import argparse, json, math, os, struct, sys, zlib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sim"))
import levels as L  # noqa: E402
import verdict  # noqa: E402  (a bench's result held against its exit code)
from eye import crossings  # noqa: E402
from bench_core import read_wrdata  # noqa: E402

import cells  # noqa: E402  (which cells the report shows: their recipes' REPORT)


def composition(netlists, cell):
    """A composed DEMUX's parts, from its schematic netlist: {slice: instances} of the cells
    it instantiates, and its own followers (npn13G2 named QL*: sim/circuits.py clock_follower)."""
    parts, followers, inside = {}, 0, False
    for line in open(os.path.join(netlists, cell + ".spice")):
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            inside = t[1] == cell
        elif t[0].lower() == ".ends":
            inside = False
        elif inside and t[0].upper().startswith("X"):
            ref = [x for x in t[1:] if "=" not in x][-1]
            if ref.lower() == "npn13g2":
                followers += t[0].upper().startswith("XQL")
            elif ref in cells.names():
                parts[ref] = parts.get(ref, 0) + 1
    return parts, followers


# The reference paper, "10Gbps Demultiplexer using SiGe HBT", section III and its Table 2 (the
# 1:4 DEMUX's design results): a 1:4 DEMUX in a 2 x 8 um2 SiGe HBT process.
PAPER_CITE = '"10Gbps Demultiplexer using SiGe HBT", section III, Table 2'
PAPER = dict(rate="10 Gb/s", swing_in="800 mVp-p", swing_out="400 mVp-p", power="1.40 W", rise_fall="37 / 36 ps")


def die(msg):
    print("report: " + msg, file=sys.stderr)
    sys.exit(2)


def result(d, cell, corner="typ"):
    """The bench's verdict (sim/verdict.py); a run without one of its own stops the report."""
    r, why = verdict.read_bench(os.path.join(d, "%s_%s" % (cell, corner)), cell, corner)
    if why:
        die("%s %s in %s: %s (make sim-pex first)" % (cell, corner, d, why))
    return r


def png(path, w, h, pixels):
    """Grey-scale PNG from a w x h list of 0..255 values (row major)."""
    raw = b"".join(b"\x00" + bytes(pixels[y * w:(y + 1) * w]) for y in range(h))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xffffffff)
    with open(path, "wb") as f:
        f.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 0, 0, 0, 0)) +
                chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def eye_png(path, t, d, ui, after, vmax=0.3, w=400, h=200):
    """Two unit intervals of d (differential output, V) folded modulo 2 UI, white on black."""
    pix = [0] * (w * h)
    for i in range(1, len(t)):
        if t[i] < after:
            continue
        for k in range(8):   # a few points between samples, so the traces are lines
            x = t[i - 1] + (t[i] - t[i - 1]) * k / 8
            v = d[i - 1] + (d[i] - d[i - 1]) * k / 8
            px = int((x % (2 * ui)) / (2 * ui) * (w - 1))
            py = int((0.5 - v / (2 * vmax)) * (h - 1))
            if 0 <= py < h:
                pix[py * w + px] = 255
    for px in range(w):   # the zero line
        pix[(h // 2) * w + px] = max(pix[(h // 2) * w + px], 96)
    png(path, w, h, pix)


def edge_times(t, d, after):
    """Median 20..80 % rise and fall times (ps) of d, between its settled levels."""
    hi = sorted(v for x, v in zip(t, d) if x > after and v > 0)
    lo = sorted(v for x, v in zip(t, d) if x > after and v < 0)
    if not hi or not lo:
        return None, None
    vh, vl = hi[len(hi) // 2], lo[len(lo) // 2]
    a, b = vl + 0.2 * (vh - vl), vl + 0.8 * (vh - vl)
    xa, xb = crossings(t, d, after, a), crossings(t, d, after, b)
    rise, fall = [], []
    for x, up in xa:
        nxt = [y for y, u in xb if u == up and 0 < (y - x if up else x - y) < 100e-12]
        prv = [y for y, u in xb if u == up and 0 < (x - y) < 100e-12] if not up else []
        if up and nxt:
            rise.append(min(nxt) - x)
        if not up and prv:
            fall.append(x - max(prv))
    med = lambda v: round(sorted(v)[len(v) // 2] * 1e12, 1) if v else None  # noqa: E731
    return med(rise), med(fall)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--pex", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--png", required=True)
    ap.add_argument("--netlists", default=os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                                       "build", "netlist"), help="the schematic netlists (build/netlist)")
    a = ap.parse_args()
    os.makedirs(a.png, exist_ok=True)
    vee = abs(L.VEE)
    o = ["# DEMUX report (generated by `make report`, flow/report_demux.py)", "",
         "Extracted netlists, hbt_typ / res_typ, 27 C. Comparisons, not pass marks; the benches",
         "and their checks are in reports/sim_extracted.md.", "",
         "## Slices", "",
         "| cell | max rate or toggle | swing mVp-p | I(VEE) mA | power mW | delay ps |", "|---|---|---|---|---|---|"]
    cur = {}
    recs = cells.recipes()
    for c in [r.name for r in recs if r.REPORT == "slice"]:
        f = result(a.pex, c)["figures"]
        cur[c] = f.get("i_vee_mA")
        mx = "%g GHz in" % f["fmax_GHz"] if f.get("fmax_GHz") else "-"
        o.append("| %s | %s | %s | %s | %.1f | %s |" % (c, mx, f.get("swing_diff_mVpp", "-"), f.get("i_vee_mA", "-"),
                                                       f.get("i_vee_mA", 0) * vee, f.get("t_in_to_q_ps", "-")))
    o += ["", "Delay: output crossing after the input (CK or D) crossing that moved it, at 10 GHz;",
          "power: |I(VEE)| x %.1f V (the tails and followers draw their current always)." % vee, "",
          "## DEMUX", "",
          "| cell | max rate at eye centre Gb/s (typ / wcs) | eye at the top rate (height mV, width ps) | "
          "I(VEE) mA | power mW | energy pJ/bit at the top rate | followers' share of the divide chain |",
          "|---|---|---|---|---|---|---|"]
    eyes = []
    demux = [r for r in recs if r.REPORT == "demux"]
    for rec in demux:
        c = rec.name
        slices, followers = composition(a.netlists, c)
        spec = dict(ch=sorted(rec.BENCH["order"]), slices=slices, followers=followers,
                    dividers={s: n for s, n in slices.items() if cells.load(s).BENCH["kind"] == "divider"})
        r, rw = result(a.pex, c), result(a.pex, c, "wcs")
        f = r["figures"]
        rate, i = f.get("rate_max_eye_Gbps", 0), f["i_vee_mA"]
        p = i * vee
        e = p * 1e-3 / (rate * 1e9) * 1e12 if rate else float("nan")
        inner = sum(cur[s] * n for s, n in spec["slices"].items())
        follow = i - inner    # the top level's own devices: the divided-clock followers
        chain = follow + sum(cur[s] * n for s, n in spec["dividers"].items())
        o.append("| %s | %s / %s | %s, %s | %.1f | %.0f | %.2f | %.1f of %.1f mA (%.0f %%, %d followers) |" % (
            c, rate, rw["figures"].get("rate_max_eye_Gbps", 0), f.get("eye_height_at_max_mV", "-"),
            f.get("eye_width_at_max_ps", "-"), i, p, e, follow, chain, 100 * follow / chain, spec["followers"]))
        for g in sorted({10.0, float(rate)}):
            runs = [x for x in sorted(os.listdir(os.path.join(a.pex, c + "_typ")))
                    if x.startswith("eye_%g_" % g) or (g == 10 and x == "prbs")]
            ok_phase = (r.get("eye_sweep", {}).get("%g" % g) or {}).get("data_phase_Tb", 0.0)
            pick = "eye_%g_%g" % (g, ok_phase)
            if pick not in runs:
                pick = "prbs" if "prbs" in runs else (runs[0] if runs else None)
            if not pick:
                continue
            w = read_wrdata(os.path.join(a.pex, c + "_typ", pick, "wave.txt"))
            t = w["time"]
            ui = len(spec["ch"]) / (g * 1e9)
            after = t[-1] * 0.25
            for q in spec["ch"]:
                d = [x - y for x, y in zip(w["v(%s)" % q], w["v(%sN)" % q])]
                name = "%s_%s_%gG.png" % (c, q, g)
                eye_png(os.path.join(a.png, name), t, d, ui, after)
                rf = edge_times(t, d, after) if g == 10 else (None, None)
                eyes.append((c, q, g, name, rf))
    o += ["", "Energy per bit: power / the top rate. The followers' current is the DEMUX's I(VEE) less that",
          "of its slices (each measured alone), and the divide chain is the followers and the dividers.", "",
          "## Eye diagrams (build/report/, two unit intervals, +-300 mV)", "",
          "| cell | channel | rate Gb/s | PNG | 20-80 % rise / fall ps at 10 Gb/s |", "|---|---|---|---|---|"]
    for c, q, g, name, rf in eyes:
        o.append("| %s | %s | %g | %s | %s |" % (c, q, g, name, "%s / %s" % rf if rf[0] else "-"))
    # the paper's is a 1:4: beside it, the DEMUX with the most channels
    big = max(demux, key=lambda r: len(r.BENCH["order"])).name
    o += ["", "## Beside the paper (%s: a 1:4 DEMUX)" % PAPER_CITE, "",
          "| figure | paper | %s (extracted, typ) |" % big, "|---|---|---|"]
    f14 = result(a.pex, big)["figures"]
    rf = [x[4] for x in eyes if x[0] == big and x[2] == 10 and x[4][0]]
    o += ["| bit rate | %s | 10 Gb/s passes; top rate %s Gb/s |" % (PAPER["rate"], f14.get("rate_max_eye_Gbps")),
          "| input swing | %s | %d mVp-p differential |" % (PAPER["swing_in"], round(2 * L.SWING_IN * 1e3)),
          "| output swing | %s | %s mVp-p across 2 x 50 ohm |" % (PAPER["swing_out"], f14.get("swing_diff_mVpp")),
          "| power | %s | %.0f mW |" % (PAPER["power"], f14["i_vee_mA"] * vee),
          "| rise / fall 20-80 %% | %s | %s ps (CH1) |" % (PAPER["rise_fall"], "%s / %s" % rf[0] if rf else "-")]
    text = "\n".join(o) + "\n"
    with open(a.out + ".tmp", "w") as fh:
        fh.write(text)
    os.replace(a.out + ".tmp", a.out)
    print(text)


if __name__ == "__main__":
    main()
