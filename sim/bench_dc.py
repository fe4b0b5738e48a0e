"""Benches of the companion and bias cells: one stated DC (or AC) test each (sim/run.py picks
them by the recipe's BENCH kind: bias, tap, decap, open, tie, antenna, spare)."""
import json
import math
import os

import levels as L
from bench_core import die, si


def drawn_cap(b):
    """Capacitance of the decap's cap_cmim as the cell draws it: w and l from its recipe (the
    schematic's source, which the generator lays out and LVS holds the layout to), the kit's
    area and perimeter specs from its PCell tech file. The netlist under test is simulated,
    never read for this figure, so a netlist with a wrong cap fails."""
    tech = json.load(open(os.path.join(b.kit, "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")))
    tp = tech["techParams"]
    ca, cp = si(tp["cmim_caspec"]), si(tp["cmim_cpspec"])
    w, l = b.spec["cap"]["w"], b.spec["cap"]["l"]
    return ca * w * l + cp * 2 * (w + l)


def bias(b):
    """The bias reference: what it is for, the current of a replica latch tail on VBIAS (the
    bench's XQREP), at this corner's VEE and temperature, unloaded and with the base current of a
    block's tails drawn from VBIAS (load_uA); then a start-up from VEE ramped up from 0 V."""
    f = b.r["figures"]
    x = b.spec
    lo, hi = x["tail_mA"] * (1 - x["tol"]), x["tail_mA"] * (1 + x["tol"])
    vecs = ["VBIAS", "i(virep)", "i(vvee)"]
    w, err = b.sim("dc", "", vecs, ".tran 1p 20p")
    wl, errl = b.sim("load", "", vecs, ".tran 1p 20p", extra="ILOAD VBIAS VEE %gu" % x["load_uA"])
    t1 = x["startup_us"] * 1e-6
    ws, errs = b.sim("startup", "", vecs, ".tran %gn %gn" % (t1 * 1e9 / 2000, 2 * t1 * 1e9),
                     vee="PWL(0 0 %g %g)" % (t1, L.VEE))
    if err or errl or errs:
        return b.check("sim", False, err or errl or errs)
    i, v = abs(w["i(virep)"][-1]), w["v(VBIAS)"][-1]
    il, vl = abs(wl["i(virep)"][-1]), wl["v(VBIAS)"][-1]
    i_s = abs(ws["i(virep)"][-1])
    f["tail_mA"], f["tail_loaded_mA"], f["tail_startup_mA"] = round(i * 1e3, 3), round(il * 1e3, 3), round(i_s * 1e3, 3)
    f["vbias_V"], f["vbias_vee_V"] = round(v, 4), round(v - L.VEE, 4)
    f["droop_mV"] = round((v - vl) * 1e3, 2)
    f["zout_ohm"] = round((v - vl) / (x["load_uA"] * 1e-6), 1)
    f["i_vee_mA"] = round((abs(w["i(vvee)"][-1]) - i) * 1e3, 2)   # the cell's own, replica's taken off
    b.check("tail_current", lo <= i * 1e3 <= hi, "replica latch tail %.3f mA (VBIAS-VEE %.4f V; stated %.2f mA "
            "+- %d%%)" % (i * 1e3, v - L.VEE, x["tail_mA"], x["tol"] * 100))
    b.check("tail_current_loaded", lo <= il * 1e3 <= hi, "%.3f mA with %g uA drawn from VBIAS (droop %.1f mV, "
            "%.0f ohm)" % (il * 1e3, x["load_uA"], (v - vl) * 1e3, f["zout_ohm"]))
    b.check("startup", lo <= i_s * 1e3 <= hi and abs(i_s - i) <= 0.01 * i,
            "%.3f mA after VEE ramped from 0 V in %g us (steady %.3f mA: within 1 %%)" % (i_s * 1e3, x["startup_us"], i * 1e3))
    b.vce(w, "dc")
    b.vce(wl, "load")
    b.vce(ws, "startup")


def tap(b):
    """A substrate tap: the resistance from the substrate to VEE with 0.1 V forced (ohm range)."""
    f = b.r["figures"]
    w, err = b.sim("dc", "", ["i(vsub)"], ".tran 1p 20p", extra="VSUB SUBN 0 %g" % (L.VEE + 0.1))
    if err:
        return b.check("sim", False, err)
    i = abs(w["i(vsub)"][-1])
    r = 0.1 / i if i else float("inf")
    f["tap_ohm"] = round(r, 1)
    lo, hi = b.spec["ohm"]
    b.check("tap_resistance", lo <= r <= hi,
            "substrate to VEE %.1f ohm with 0.1 V forced (stated %g..%g)" % (r, lo, hi))


def decap(b):
    """A decoupling capacitor: C(GND, VEE) from an AC sweep against the cap as drawn."""
    f = b.r["figures"]
    drawn = drawn_cap(b)
    w, err = b.sim("ac", "", ["=ci"], ".ac dec %d %g %g" % tuple(b.spec["sweep"]))
    if err:
        return b.check("sim", False, err)
    # 1 V AC on VEE: |Im I| = 2 pi f C at every point of the sweep
    freq = w.get("frequency") or w.get("freq") or []
    cs = [abs(i) / (2 * math.pi * fr) for fr, i in zip(freq, w["ci"]) if fr > 0]
    if not cs:
        return b.check("sim", False, "no AC points in the output")
    cval = sorted(cs)[len(cs) // 2]
    f["decap_fF"] = round(cval * 1e15, 1)
    f["decap_drawn_fF"] = round(drawn * 1e15, 1)
    f["decap_spread"] = round((max(cs) - min(cs)) / cval, 4)
    tol, sweep = b.spec["tol"], b.spec["sweep"]
    b.check("decap_value", all(abs(x - drawn) <= tol * drawn for x in cs),
            "C(GND,VEE) %.1f fF (%.1f..%.1f over %g..%g Hz), drawn cap_cmim %.1f fF (kit Cspec area + "
            "perimeter) +- %d%%" % (cval * 1e15, min(cs) * 1e15, max(cs) * 1e15, sweep[1],
                                    sweep[2], drawn * 1e15, tol * 100))


def open_rails(b):
    """A filler: no path between GND, VEE and VBIAS (leak_A)."""
    f = b.r["figures"]
    w, err = b.sim("dc", "", ["i(vvee)", "i(vvbias)"], ".tran 1p 20p")
    if err:
        return b.check("sim", False, err)
    i = max(abs(w["i(vvee)"][-1]), abs(w["i(vvbias)"][-1]))
    f["i_vee_mA"] = round(i * 1e3, 6)
    b.check("fill_open", i < b.spec["leak_A"], "leakage %.3g A between GND, VEE, VBIAS (stated < %g nA)"
            % (i, b.spec["leak_A"] * 1e9))


def tie(b):
    """A bias tie-off: VBIAS held at VEE with 10 uA drawn out (tol)."""
    f = b.r["figures"]
    w, err = b.sim("dc", "", ["VBIAS"], ".tran 1p 20p")
    if err:
        return b.check("sim", False, err)
    v = w["v(VBIAS)"][-1]
    f["vbias_V"] = round(v, 3)
    b.check("tie_level", abs(v - L.VEE) < b.spec["tol"], "VBIAS %.3f V with 10 uA drawn out (stated VEE %.2f "
            "+- %.2f)" % (v, L.VEE, b.spec["tol"]))


def antenna(b):
    """An antenna diode: its leakage with the protected net A at either CML level, 0 and
    -SWING_IN (leak_A), the worse one."""
    f = b.r["figures"]
    worst, at = 0.0, 0.0
    for v in (0.0, -L.SWING_IN):
        w, err = b.sim("dc_%dmV" % round(-v * 1e3), "VA A 0 %g" % v, ["i(va)"], ".tran 1p 20p")
        if err:
            return b.check("sim", False, err)
        i = w["i(va)"][-1]
        if abs(i) >= abs(worst):
            worst, at = i, v
    f["leak_A"] = float("%.3g" % worst)
    b.check("antenna_reverse", abs(worst) < b.spec["leak_A"], "A at 0 and %.2f V (the CML levels): worst %.3g A at "
            "%.2f V (stated < %g nA)" % (-L.SWING_IN, worst, at, b.spec["leak_A"] * 1e9))


def spare(b):
    """A spare latch: its held state and its current (current_mA +- tol)."""
    f = b.r["figures"]
    w, err = b.sim("dc", "", ["Q", "QN", "i(vvee)"], ".tran 1p 200p")
    if err:
        return b.check("sim", False, err)
    i = abs(w["i(vvee)"][-1])
    q, qn = w["v(Q)"][-1], w["v(QN)"][-1]
    f["i_vee_mA"] = round(i * 1e3, 2)
    f["swing_diff_mVpp"] = round((q - qn) * 1e3)
    b.check("spare_state", q - qn > L.MIN_INTERNAL_SWING / 2 and abs(q) < 0.05,
            "Q %.3f V, Q-QN %.0f mV (stated Q high at GND, Q-QN > %.0f mV)" %
            (q, (q - qn) * 1e3, L.MIN_INTERNAL_SWING / 2 * 1e3))
    want, tol = b.spec["current_mA"], b.spec["tol"]
    b.check("spare_current", abs(i - want * 1e-3) < tol * want * 1e-3,
            "I(VEE) %.2f mA (stated %.2f mA +- %d%%)" % (i * 1e3, want, tol * 100))
    b.vce(w, "dc")
