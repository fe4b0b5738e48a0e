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
| ecl_biasref shunt QV / PTAT diode QP | 1.10 / 1.11 V (1.15 at fast, 1.18 in a 10 ns VEE ramp) / 0.75 V (= VBE) | |

The data pair's off device holds VCE = VBE + (its base level - its collector level),
about 1.1 V; the highest stress is the clock pair's off device, whose collector (the
emitters of the idle upper pair) floats up to one small-current VBE below GND while its
emitter sits one VBE below the clock high level. The previous ECL latch (data and hold
pairs driven from followers) held 1.8-2.15 V there, above BVceo.

The clock followers have their collectors on GND: their bases sit at the CML level
(0 / -0.4 V), so a collector rail one VBE below GND would forward-bias their
base-collector junctions by ~0.9 V; on GND they hold at most 1.28 V.

## The tail bias reference (ecl_biasref)

Every tail is an npn13G2 with its base on VBIAS and RT (rppd) to VEE: it carries
(VBIAS - VEE - VBE) / RT. The reference makes VBIAS - VEE a VBE plus a voltage that holds
against VEE and temperature, so the tail current is that voltage over RT and a latch's swing
I x RL a ratio of rppd resistors. The reference it replaces derived VBIAS from GND (a diode,
RREF and a diode-connected copy of the tail): the tail current followed GND - VEE, +-14 % for
VEE +-5 % (replica tail 1.72 mA at typ_vl, 2.27 at typ_vh; ecl_outbuf 330 mVp-p at fast_vl,
9.4 mA at fast_vh). A VBE multiplier referenced to VEE holds VEE but is CTAT (ecl_outbuf 449
mVp-p at fast, 324 at slow). What holds both is a VBE plus a PTAT-and-CTAT (bandgap-type) term,
referenced to VEE, npn13G2 and rppd only:

    GND --RS1-- S --RS2-- R --RO-- VBIAS          R: regulated node, VBIAS: QV's collector
                          R --RBG-- B              B: QV's base
    QV (Nx=2): C VBIAS, B B, E --REV-- VEE         the VBE, and the shunt that holds R
    B --RCT-- VEE                                   CTAT: B's VBE over a resistor
    QP (Nx=8, diode): B -> EP --RPT-- VEE           PTAT: VBE(QV) + REV's drop - VBE(QP), over RPT

- **VBE + flat.** QV shunts R (through RO) and holds its base B at one VBE (plus REV's 39 mV)
  above VEE. RBG carries the CTAT current of RCT (0.47 mA) plus the PTAT current of RPT
  (0.20 mA: QV at 1.6 mA over two emitters against QP at 0.2 mA over eight), sized so that
  R - B = RBG x (CTAT + PTAT) holds over -40..125 C. So R - VEE = VBE + a flat voltage, set by
  ratios of rppd; the tails see it less RO's drop.
- **VEE.** RS1 + RS2 (620 ohm; two resistors, since 1.4 V at 2.3 mA is beyond one rppd of the
  rows' length at its Imax) feed R from GND, so their current follows VEE (2.06..2.44 mA over
  VEE +-5 %). The change lands in QV, and R rises by it times R's output resistance (about
  110 ohm). RO, of that resistance (117 ohm), sits between R and QV's collector, which is VBIAS:
  the same change of current drops across it, and VBIAS - VEE holds. RO is sized so that the
  replica tail's current holds, its own Early effect included.
- **No start-up circuit.** With GND - VEE applied, RS1/RS2 pull R up until QV conducts; the
  circuit has no state without current. The bench ramps VEE from 0 V in 1 us; on the RC netlist
  at fast_vl and slow_vh a 10 ns ramp reaches the steady current within 100 ns and a 100 us ramp
  ends on it, VCE <= 1.18 V throughout.
- **Sizes.** 2 npn13G2, 7 rppd, 1 ptap1; 2.25 mA from VEE (the previous reference: 2.0 mA);
  59 sites (28.3 um). RBG (w = 1.3 um), RO and RS2 float in the VEE row between two of the cell's own
  nets (the generator's floating resistors need heads wide enough for two stubs); RCT and RPT
  stand on VEE at w = 0.5 um (0.50 and 0.26 mA at worst against 0.60 mA Imax).
- **Output resistance.** VBIAS feeds the bases of every tail of a block: 100 uA of base current
  (a DEMUX's ~20 latch tails and four output tails, 72 mA at beta ~700; npn13G2's beta at 2 mA
  is 490 at 27 C, ~280 at 125 C) lowers VBIAS by 11.2 mV typ (112 ohm; 9.2..13.8 mV over the
  corners) on the schematic and 16.7 mV (167 ohm; 14.7..19.3 mV) on the RC netlist, 3.9 % and
  5.8 % of the tail current. The previous reference: 10 mV, 3.5 %.

The bench (tb_ecl_biasref.sp, sim/run.py) checks what the reference is for, a replica latch
tail on VBIAS (npn13G2 Nx=1, RT rppd w=2 l=0.5 um to VEE, its collector two VBE below GND where
a latch tail's collector sits): 2.0 mA +- 15 % (sim/levels.py TAIL_MA/TAIL_TOL: ecl_outbuf's tail
is four of these and is held to 8 mA +- 15 %; its swing window 340..460 mVp-p is the same
+-15 %), unloaded, with 100 uA drawn from VBIAS, and after the VEE ramp; every npn's VCE at every
instant of the three runs. The damage case shortens RBG (l = 1 um): 0.44 mA, tail_current fails.

Numbers per corner are the build's, never typed here: the README's corner table (`make
readme`, tail current, swing, delay, divider and VBIAS per corner) and `reports/rc_table.md`
(every RC bench). What they show: the schematic replica tail moves little with VEE and
temperature; what remains is rppd's sheet (res_bcs, res_wcs): the current is a voltage over RT,
whose body follows the sheet and whose heads do not. On the RC netlist the wiring in series
with RO (a single-cut Via1 is 9 ohm; QV's 1.6 mA flows through it) lowered VBIAS - VEE: RO,
at the unit width, left the RC-extracted typ tail at 1.83 mA and the loaded one at slow, -5 %
VEE, below the window. RO is now twice the unit width (two Via1 cuts at each end, the same
117 ohm) and RBG (l = 2.73 um) centres the RC corners in the window. VBIAS's own wiring, pin
to QV's collector (about 20..30 ohm), still adds to the output resistance (the droop at
100 uA on the RC netlist is about 1.5 x the schematic's).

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
