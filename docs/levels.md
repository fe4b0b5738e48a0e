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
  59 sites (28.3 um). RBG (w = 1.3 um) and RS2 float in the VEE row between two of the cell's own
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

Numbers per corner (sim/corners.py; sch = schematic, RC = the RC-extracted ecl_biasref and
cell; typ and wcs of ecl_outbuf, ecl_dlatch_lo and ecl_div2 are sim/run.py's own benches with
the ideal VBIAS of -1.57 V, the other corners take VBIAS from an ecl_biasref instance of the
same extraction; C-only equals the schematic to the printed digit for the reference):

| corner | replica tail mA (sch / RC) | VBIAS - VEE V (sch / RC) | droop mV at 100 uA, tail then (sch / RC) | ecl_outbuf mA, mVpp (sch / C-only) | ecl_outbuf RC | ecl_dlatch_lo mA (sch / RC) | ecl_div2 sch, GHz | worst VCE V |
|---|---|---|---|---|---|---|---|---|
| typ | 1.995 / 1.974 | 1.1263 / 1.1233 | 11.2 / 16.7 (1.918 / 1.860 mA) | 8.11, 404 / 8.11, 404 | 5.88, 322 FAIL current,swing_2x50 | 2.02 / 1.85 | pass, 120 | 1.465 |
| wcs | 1.875 / 1.851 | 1.1445 / 1.1406 | 12.7 / 18.1 (1.796 / 1.738 mA) | 7.16, 370 / 7.16, 370 | 5.34, 300 FAIL current,swing_2x50 | 1.79 / 1.65 | pass, 100 | 1.465 |
| fast | 2.130 / 2.142 | 1.1607 / 1.1622 | 9.4 / 14.9 (2.058 / 2.028 mA) | 8.55, 409 / 8.55, 409 | 6.03, 321 FAIL current,swing_2x50 | 2.14 / 1.95 | pass, 165 | 1.480 |
| slow | 1.872 / 1.824 | 1.0651 / 1.0573 | 13.4 / 18.9 (1.789 / 1.707 mA) | 7.41, 380 / 7.41, 380 | 5.40, 303 FAIL current,swing_2x50 | 1.87 / 1.68 | pass, 85 | 1.444 |
| fast_vl | 2.136 / 2.157 | 1.1638 / 1.1666 | 9.7 / 15.2 (2.062 / 2.041 mA) | 8.56, 409 / 8.56, 410 | 6.08, 324 FAIL current,swing_2x50 | 2.15 / 1.96 | pass, 165 | 1.480 |
| fast_vh | 2.121 / 2.123 | 1.1571 / 1.1574 | 9.2 / 14.7 (2.050 / 2.010 mA) | 8.52, 408 / 8.52, 408 | 5.97, 318 FAIL current,swing_2x50 | 2.13 / 1.93 | pass, 165 | 1.480 |
| slow_vl | 1.842 / 1.801 FAIL tail_current_loaded | 1.0623 / 1.0557 | 13.8 / 19.3 (1.758 / 1.683 mA) | 7.28, 374 / 7.28, 374 | 5.34, 299 FAIL current,swing_2x50 | 1.84 / 1.66 | pass, 85 | 1.445 |
| slow_vh | 1.899 / 1.842 | 1.0672 / 1.0582 | 13.1 / 18.5 (1.817 / 1.727 mA) | 7.52, 386 / 7.52, 386 | 5.45, 305 FAIL current,swing_2x50 | 1.90 / 1.70 | pass, 85 | 1.443 |
| typ_vl | 1.982 / 1.970 | 1.1266 / 1.1248 | 11.6 / 17.1 (1.903 / 1.853 mA) | 7.92, 394 / 7.92, 394 | 5.72, 313 FAIL current,swing_2x50 | 1.99 / 1.81 | pass, 120 | 1.465 |
| typ_vh | 2.005 / 1.975 | 1.1254 / 1.1211 | 11.0 / 16.4 (1.929 / 1.862 mA) | 8.02, 399 / 8.02, 399 | 5.72, 314 FAIL current,swing_2x50 | 2.01 / 1.81 | pass, 120 | 1.465 |

Over every corner the schematic replica tail stays within 1.84..2.14 mA (-8 / +7 %): VEE moves
it -0.7 / +0.5 % at typ, temperature -0.3 % at -40 C and -0.5 % at 125 C (hbt_typ/res_typ),
the HBT corners +-0.5 %; what remains is rppd's sheet (res_bcs +6.5 %, res_wcs -5.7 %): the
current is a voltage over RT, whose body follows the sheet and whose heads (35 ohm of 100) do
not. ecl_outbuf stays within 7.28..8.56 mA and 374..409 mVp-p at the eight corners that take VBIAS
from the reference (the previous reference: 330 mVp-p at fast_vl, 466 at slow_vh, 9.4 mA at
fast_vh on the C-only netlists; at wcs the ideal VBIAS gives 7.16 mA, 370 mVp-p). ecl_dlatch_lo and
ecl_div2 pass at every corner (ecl_div2 85 GHz at slow against its 70 GHz floor).

On the RC netlist (the router's wiring: about 12 ohm on each emitter net, 20..30 ohm on each arm
of the other nets, a single-cut Via1 being 9 ohm) the replica tail reads 1.80..2.16 mA, VBIAS -
VEE within 9 mV of the schematic's. That is a balance, not an absence, of wiring effects:
the wiring of one net alone moves the typ current -10 % (VBIAS: RO's arm adds to RO), +13 %
(QV's emitter: adds to REV), -6 % (R), +3 % (B), the others under 1 %. The loaded
replica at slow_vl is 1.683 mA, below the window: the one RC bench of the reference that fails.
ecl_outbuf fails on its RC netlist at every corner (5.3..6.1 mA, 299..324 mVp-p): its own tail
emitter wiring (12 ohm to its 25 ohm RT), being fixed separately; it passes on the schematic and
C-only netlists with this reference. ecl_dlatch_lo passes on RC at every corner, its tail 8..10 %
below the schematic's (its own tail wiring).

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
