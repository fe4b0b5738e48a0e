#!/usr/bin/env python3
"""sim/eye.py on synthetic waveforms: the lock check keeps a divided clock whose delay sits
on a whole bit period (where flooring an edge time to a clock index flips it), and fails
one that skips an edge; a channel's eye-centre samples decode its bits, and the same
channel inverted, or sampled at the wrong stride, matches nothing."""
import math, os, sys

TOP = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(TOP, "sim"))
import eye  # noqa: E402
from bench_core import prbs  # noqa: E402

fails = 0


def check(name, cond, detail=""):
    global fails
    print(("ok   " if cond else "FAIL ") + name + (": " + detail if detail else ""))
    fails += 0 if cond else 1


Tb, ref = 10e-12, 5e-12
# a divided clock (CK/2) whose delay from its CK edge is one bit period, +-0.3 % jitter
rises = [ref + 2 * k * Tb + Tb * (1.0 + (0.003 if k % 2 else -0.003)) for k in range(20)]
floor_idx = [int(math.floor((x - ref) / Tb + 1e-9)) for x in rises]
steps_floor = sorted(set(b - a for a, b in zip(floor_idx, floor_idx[1:])))
check("flooring flips this clock's indices (the old rule's spurious unlock)", steps_floor != [2], str(steps_floor))
ok, idx, why = eye.lock_ok(rises, Tb, ref, 2)
check("lock_ok keeps it locked", ok, why)
ok, idx, why = eye.lock_ok(rises[:7] + rises[8:], Tb, ref, 2)
check("lock_ok fails a clock that skips an edge", not ok, why)
ok, idx, why = eye.lock_ok([x + (0.4 * Tb if k % 2 else 0) for k, x in enumerate(rises)], Tb, ref, 2)
check("lock_ok fails a clock whose delay wanders 0.4 Tb", not ok, why)

# one channel of a 1:2 DEMUX: every second input bit, UI = 2 Tb, 4 ps edges, 3 ps delay
bits = prbs(80)
n, ui, tr = 2, 2 * Tb, 4e-12
ch = bits[1::2]
t, d = [], []
for k in range(int(80 * Tb / 0.25e-12)):
    x = k * 0.25e-12
    w = int((x - 3e-12) // ui)
    f = (x - 3e-12) - w * ui
    cur = ch[min(max(w, 0), len(ch) - 1)]
    prev = ch[min(max(w - 1, 0), len(ch) - 1)]
    a = min(1.0, f / tr)
    v = (prev + (cur - prev) * a) * 0.4 - 0.2
    t.append(x)
    d.append(v)
e = eye.channel_eye(t, d, ui, 12 * Tb, t[-1])
m = eye.match(e["bits"], bits, n)
check("eye centre decodes the channel", bool(m) and len(e["bits"]) >= 24,
      "%d bits, offsets %s, height %.0f mV, width %.1f ps" % (len(e["bits"]), m, e["height"] * 1e3, e["width"] * 1e12))
check("eye height is the full swing", abs(e["height"] - 0.4) < 0.01, "%.3f V" % e["height"])
check("eye centre sits half a UI after the crossings", abs(((e["centre"] - 3e-12 - tr / 2) % ui) - ui / 2) < 1e-12,
      "%.2f ps" % (e["centre"] * 1e12))
check("the channel inverted matches nothing", not eye.match([1 - b for b in e["bits"]], bits, n))
check("at the wrong stride it matches nothing", not eye.match(e["bits"], bits, 4))
sys.exit(1 if fails else 0)
