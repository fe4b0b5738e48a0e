#!/usr/bin/env python3
"""Schematic vs extracted bench figures per cell and corner (flow/pex.mk, `make sim-pex`).
The table holds what the benches measured, nothing that varies from run to run: the CPU
seconds of each bench are printed, not written into it (reports/sim_extracted.md is the
committed copy, compared with the regenerated one). Exit 1 if any extracted bench failed, is
missing or is not its own run's (sim/verdict.py)."""
import argparse, os, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import verdict  # noqa: E402  (a bench's result held against its exit code)

FIG = [("swing mVpp", "swing_diff_mVpp"), ("I(VEE) mA", "i_vee_mA"), ("t CK/D->Q ps", "t_in_to_q_ps"),
       ("max GHz|Gb/s", "fmax_GHz"), ("worst VCE V", "vce_max")]


def load(d, cell, corner):
    """The bench's verdict (sim/verdict.py): a record with no check when it has none at all."""
    r, _ = verdict.read_bench(os.path.join(d, "%s_%s" % (cell, corner)), cell, corner)
    return r


def cpu(d, cell, corner):
    """CPU seconds of the bench (bash `time` user+sys, ngspice and Icarus included)."""
    p = os.path.join(d, "%s_%s" % (cell, corner), "cpu.txt")
    try:
        return sum(float(x) for x in open(p).read().strip().splitlines()[-1].split("+"))
    except (OSError, ValueError, IndexError):
        return None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--sch", required=True, help="schematic bench results (build/sim)")
    ap.add_argument("--pex", required=True, help="extracted bench results (build/sim-pex)")
    ap.add_argument("--cells", required=True)
    ap.add_argument("--corners", required=True)
    ap.add_argument("--md", default=None)
    a = ap.parse_args()
    lines = ["| cell | corner | " + " | ".join("%s sch / pex" % h for h, _ in FIG) + " | Verilog | verdict |",
             "|" + "---|" * (len(FIG) + 4)]
    bad, fails, total = 0, [], 0.0
    for c in a.cells.split():
        for k in a.corners.split():
            s, x = load(a.sch, c, k), load(a.pex, c, k)
            if not x["checks"]:
                bad += 1
                lines.append("| %s | %s | " % (c, k) + " | ".join("-" for _ in FIG) + " | - | FAIL: %s |" % x["verdict_error"])
                fails.append("%s %s: %s" % (c, k, x["verdict_error"]))
                continue
            cells = []
            for _, key in FIG:
                sv = s.get("figures", {}).get(key, "-") if s["checks"] else "-"
                xv = x["figures"].get(key, "-")
                cells.append("-" if sv == "-" and xv == "-" else "%s / %s" % (sv, xv))
            vl = [v["ok"] for n, v in x["checks"].items() if "verilog" in n]
            model = "-" if not vl else "ok" if all(vl) else "FAIL"
            nf = sorted(n for n, v in x["checks"].items() if not v["ok"])
            why = x.get("verdict_error")
            word = "PASS" if x.get("pass") else "FAIL " + ", ".join(nf + ([why] if why else []))
            if nf or not x.get("pass"):
                bad += 1
                fails += ["%s %s: %s: %s" % (c, k, n, x["checks"][n]["detail"]) for n in nf]
                fails += ["%s %s: %s" % (c, k, why)] if why else []
            t = cpu(a.pex, c, k)
            total += t or 0
            lines.append("| %s | %s | %s | %s | %s |" % (c, k, " | ".join(cells), model, word))
    text = "\n".join(lines) + "\n"
    if fails:
        text += "\nFailed checks (extracted):\n\n" + "\n".join("- " + f for f in fails) + "\n"
    print(text)
    print("CPU time of the extracted benches: %.0f s (one core, sum of the benches)" % total)
    if a.md:
        with open(a.md + ".tmp", "w") as f:
            f.write(text)
        os.replace(a.md + ".tmp", a.md)
    n = len(a.cells.split()) * len(a.corners.split())
    print("%d of %d extracted benches failed" % (bad, n))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
