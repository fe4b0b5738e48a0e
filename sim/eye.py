"""Lab-style DEMUX output measurement (standard library only).

A DEMUX output channel carries one bit every N input bit periods (its unit interval,
UI = N * Tb). As on a sampling scope, each channel's eye is found from its own zero
crossings, the channel is sampled at the centre of its eye, and the sampled bits are
matched against the input sequence:

  crossing phase  circular mean of the zero-crossing times modulo UI
  eye centre      crossing phase + UI / 2
  eye width       UI minus the peak-to-peak spread of the crossing phases
  eye height      lowest sample of the ones minus the highest sample of the zeros,
                  at the eye centre (differential, the inner opening)

Also the lock of a divided clock: its rising edges each belong to one input clock edge,
found by rounding around the edges' own mean phase (never by flooring an edge time,
which flips an index when the delay sits near a whole period).
"""
import math


def crossings(t, y, after=0.0, level=0.0):
    """(time, 1 rising / 0 falling) of each crossing of y through level after `after`."""
    out = []
    for i in range(1, len(t)):
        if t[i] < after:
            continue
        a, b = y[i - 1] - level, y[i] - level
        if (a < 0 <= b) or (a > 0 >= b):
            out.append((t[i - 1] + (t[i] - t[i - 1]) * (a / (a - b) if a != b else 0), 1 if b > a else 0))
    return out


def circ_mean(xs, period):
    """Mean phase of xs modulo period, in [0, period), and each x's deviation from it
    (wrapped to +-period/2)."""
    if not xs:
        return None, []
    c = sum(math.cos(2 * math.pi * x / period) for x in xs)
    s = sum(math.sin(2 * math.pi * x / period) for x in xs)
    mu = (math.atan2(s, c) / (2 * math.pi) * period) % period
    dev = [((x - mu + period / 2) % period) - period / 2 for x in xs]
    return mu, dev


def edge_indices(rises, Tb, ref):
    """Index of the input clock edge (ref + k * Tb) each divided-clock rising edge belongs
    to: rounded around the edges' mean delay. Returns (indices, mean delay in [0, Tb),
    peak-to-peak spread of the delays)."""
    mu, dev = circ_mean([x - ref for x in rises], Tb)
    if mu is None:
        return [], None, None
    idx = [int(round((x - ref - mu) / Tb)) for x in rises]
    return idx, mu, (max(dev) - min(dev)) if dev else 0.0


def lock_ok(rises, Tb, ref, ratio, max_spread=0.25):
    """Divided clock locked to the input clock / ratio: one rising edge every `ratio`
    input edges, with a delay spread below max_spread * Tb."""
    idx, mu, spread = edge_indices(rises, Tb, ref)
    if len(idx) < 3:
        return False, idx, "divided clock does not run (%d rising edges)" % len(idx)
    steps = sorted(set(idx[i + 1] - idx[i] for i in range(len(idx) - 1)))
    if steps != [ratio]:
        return False, idx, "divided clock not locked to CK/%d (edge steps %s)" % (ratio, steps)
    if spread > max_spread * Tb:
        return False, idx, "divided clock edge delay spread %.2f Tb" % (spread / Tb)
    return True, idx, "locked, delay %.2f Tb, spread %.3f Tb" % (mu / Tb, spread / Tb)


def interp(t, y, at):
    lo, hi = 0, len(t) - 1
    if at <= t[0]:
        return y[0]
    if at >= t[-1]:
        return y[-1]
    while hi - lo > 1:
        m = (lo + hi) // 2
        if t[m] <= at:
            lo = m
        else:
            hi = m
    f = (at - t[lo]) / (t[hi] - t[lo]) if t[hi] > t[lo] else 0
    return y[lo] + f * (y[hi] - y[lo])


def match(got, bits, stride):
    """Offsets j0 with got[k] == bits[j0 + stride * k] for every k (indices inside bits)."""
    out = []
    for j0 in range(len(bits)):
        if j0 + stride * (len(got) - 1) >= len(bits):
            break
        if all(g == bits[j0 + stride * k] for k, g in enumerate(got)):
            out.append(j0)
    return out


def channel_eye(t, d, ui, after, tstop, min_cross=4):
    """Eye of one channel (d = differential output): crossing phase, centre, width, the
    sample times at the centre from `after` to tstop. None if it barely switches."""
    xs = [x for x, _ in crossings(t, d, after)]
    if len(xs) < min_cross:
        return None
    mu, dev = circ_mean(xs, ui)
    centre = (mu + ui / 2) % ui
    k0 = int(math.ceil((after - centre) / ui))
    samples = []
    k = k0
    while centre + k * ui < tstop - 1e-15:
        samples.append(centre + k * ui)
        k += 1
    vals = [interp(t, d, s) for s in samples]
    ones, zeros = [v for v in vals if v > 0], [v for v in vals if v <= 0]
    height = (min(ones) - max(zeros)) if ones and zeros else 0.0
    return dict(phase=mu, centre=centre, width=ui - (max(dev) - min(dev)), height=height,
                samples=samples, bits=[1 if v > 0 else 0 for v in vals], crossings=len(xs))


def fixed_samples(t, d, times):
    return [1 if interp(t, d, s) > 0 else 0 for s in times]
