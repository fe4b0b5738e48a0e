#!/usr/bin/env python3
"""Table of bench results per cell and corner; exit 1 if any bench failed, is missing, or its
result is not its own run's (sim/verdict.py)."""
import argparse, os, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import verdict  # noqa: E402  (a bench's result held against its exit code)

COLS = [("pass", "pass"), ("func", "func"), ("swing mVpp", "swing_diff_mVpp"), ("I(VEE) mA", "i_vee_mA"),
        ("t CK/D->Q ps", "t_in_to_q_ps"), ("max GHz|Gb/s", "fmax_GHz"), ("worst VCE V", "vce_max"), ("other", "other")]


def row(r):
    f = r.get("figures", {})
    other = []
    for k in ("tail_mA", "droop_mV", "vbias_V", "tap_ohm", "decap_fF", "leak_A", "out_mid_V", "swing50_Q2_mVpp", "peak_diff_mVpp",
              "peak50_Q1_mVpp"):
        if k in f:
            other.append("%s=%s" % (k, f[k]))
    vals = {"pass": "PASS" if r.get("pass") else "FAIL", "func": "ok" if r.get("func_pass") else "FAIL",
            "other": " ".join(other)}
    out = []
    for _, k in COLS:
        v = vals.get(k, f.get(k, ""))
        out.append(str(v) if v != "" else "-")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", required=True)
    ap.add_argument("--cells", required=True)
    ap.add_argument("--corners", required=True)
    ap.add_argument("--md", default=None)
    a = ap.parse_args()
    lines = ["| cell | corner | " + " | ".join(c for c, _ in COLS) + " |",
             "|" + "---|" * (len(COLS) + 2)]
    bad, fails = 0, []
    for c in a.cells.split():
        for k in a.corners.split():
            r, why = verdict.read_bench(os.path.join(a.dir, "%s_%s" % (c, k)), c, k)
            if why and not r.get("checks"):
                lines.append("| %s | %s | FAIL: %s |" % (c, k, why) + " |" * (len(COLS) - 1))
                bad += 1
                fails.append("%s %s: %s" % (c, k, why))
                continue
            if not r.get("pass"):
                bad += 1
                fails += ["%s %s: %s" % (c, k, why)] if why else []
                fails += ["%s %s: %s: %s" % (c, k, n, x["detail"]) for n, x in sorted(r["checks"].items()) if not x["ok"]]
            lines.append("| %s | %s | " % (c, k) + " | ".join(row(r)) + " |")
    text = "\n".join(lines) + "\n"
    if fails:
        text += "\nFailed checks:\n\n" + "\n".join("- " + x for x in fails) + "\n"
    print(text)
    if a.md:
        open(a.md, "w").write(text)
    print("%d of %d benches failed" % (bad, len(a.cells.split()) * len(a.corners.split())))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
