# Supply and levels: the notes

The supply, levels and sizes are tabled in the [README](../README.md) (Supply and levels); this page holds why and what each device group sees.

## Why the VCE limit is 1.6 V

npn13G2 BVceo is 1.4 V minimum / 1.6 V target (process spec), BVcbo 3.8 / 4.8 V, and the
kit's VBIC model carries `vce_max = 1.6 V`. An npn in these circuits sees its base driven
from a low impedance, so it would survive somewhat above BVceo (BVcer), but the kit gives
no figure for that; 1.6 V is the highest value the kit itself states, so the benches hold
every npn, in every bench, at every time point of every transient, to 1.6 V. The worst
seen is 1.47 V (the clock pair of the divider, below).

## VCE per device group (latch bench at 10 GHz, max over the transient, typ / wcs)

| group | VCE max | VCE min |
|---|---|---|
| data pair Q1/Q2 | 1.08 / 1.10 V | 0.29 / 0.32 V |
| hold pair Q3/Q4 | 0.97 / 0.99 V | 0.18 / 0.19 V |
| clock pair Q5/Q6 | 1.43 / 1.45 V (1.47 V in the divider) | 0.72 / 0.73 V |
| tail Q7 | 0.70 / 0.70 V | 0.54 / 0.54 V |
| clock followers (ecl_clkbuf, DEMUX CKD) | 1.26 / 1.28 V | 0.89 V |
| follower pull-down diodes | 0.89 / 0.90 V (= VBE) | |
| ecl_outbuf pair / diode / tail | 1.06 / 0.93 / 0.65 V | tail 0.50 / 0.49 V |

The data pair's off device holds VCE = VBE + (its base level - its collector level),
about 1.1 V; the highest stress is the clock pair's off device, whose collector (the
emitters of the idle upper pair) floats up to one small-current VBE below GND while its
emitter sits one VBE below the clock high level. The previous ECL latch (data and hold
pairs driven from followers) held 1.8-2.15 V there, above BVceo.

The clock followers have their collectors on GND: their bases sit at the CML level
(0 / -0.4 V), so a collector rail one VBE below GND would forward-bias their
base-collector junctions by ~0.9 V; on GND they hold at most 1.28 V.

## Output driver (ecl_outbuf)

Differential pair Q1/Q2 (Nx = 4, 2 mA per emitter at full current; ICmax 3.5 mA per
emitter), 50 ohm back-termination loads RL1/RL2 (rppd w = 8 um, l = 1.27 um, 50 ohm,
1.0 mA/um), tail QT (Nx = 4, base VBIAS) with RT = 25 ohm (rppd w = 8 um, l = 0.5 um):
4 x the latch tail, 8.1 mA typ, 7.2 mA wcs. A diode-connected npn QD (Nx = 4) sits between
the pair's common emitter and the tail collector, in the place of a latch's clock pair:
without it the tail would hold VCE = -VBIAS = 1.57 V (measured 1.56 V), with it 0.65 V.
Inputs A/AN at the collector level of a slice. Each output loaded by 50 ohm to GND (the
bench's 2 x 50 ohm; CML outputs sit near GND, so an AC-style termination to GND is the
DC-coupled equivalent): Y high 0 V, Y low -0.20 V, **404 mVp-p differential settled typ,
370 wcs** (461 / 437 mVp-p including the edge overshoot with the bench's ideal 10 ps
input edges). Unloaded (50 ohm back-termination only) the swing doubles to 0.4 V per side.

The 1:2 DEMUX drives CH1 (Q1/Q1N) and CH2 (Q2/Q2N) through two ecl_outbuf; every DEMUX
bench run (pattern, model comparison, swing, maximum rate) has each output loaded by
50 ohm to GND.

## Spare latch (ecl_spare_latch)

The CML latch, flat, with its inputs tied: D = GND (data high), DN = its own QN (low),
the transparent-phase clock transistor Q5 diode-connected (base on its collector ED: it
carries the whole tail and puts ET one VBE below ED, where a real clock would), the
hold-phase clock transistor Q6 with its base on VBIAS (about 0.2 V below ET: off). It is
permanently transparent with D = 1: Q = GND, QN = -0.40 V, I(VEE) = one tail (2.02 mA typ,
1.78 mA wcs). DC test: Q within 50 mV of GND, Q-QN > 150 mV, current 2.0 mA +- 25 %.
