# Supply and levels: the notes

The supply, levels and sizes are tabled in the [README](../README.md) (Supply and levels); this page holds why and what each device group sees.

## Why the VCE limit is 1.6 V

npn13G2 BVceo is 1.4 V minimum / 1.6 V target (process spec), BVcbo 3.8 / 4.8 V, and the
kit's VBIC model carries `vce_max = 1.6 V`. An npn in these circuits sees its base driven
from a low impedance, so it would survive somewhat above BVceo (BVcer), but the kit gives
no figure for that; 1.6 V is the highest value the kit itself states, so the benches hold
every npn, in every bench, at every time point of every transient, to 1.6 V. The worst
seen is 1.47 V (the clock pair of the divider, below) (make sim, commit 2c3ff0b).

## VCE per device group (latch bench at 10 GHz, max over the transient, typ / wcs)

| group | VCE max | VCE min |
|---|---|---|
| data pair Q1/Q2 | 1.08 / 1.10 V | 0.29 / 0.32 V (make sim, commit 2c3ff0b) |
| hold pair Q3/Q4 | 0.97 / 0.99 V | 0.18 / 0.19 V (make sim, commit 2c3ff0b) |
| clock pair Q5/Q6 | 1.43 / 1.45 V (1.47 V in the divider) | 0.72 / 0.73 V (make sim, commit 2c3ff0b) |
| tail Q7 | 0.70 / 0.70 V | 0.54 / 0.54 V (make sim, commit 2c3ff0b) |
| clock followers (ecl_clkbuf, DEMUX CKD) | 1.26 / 1.28 V | 0.89 V (make sim, commit 2c3ff0b) |
| follower pull-down diodes | 0.89 / 0.90 V (= VBE) | (make sim, commit 2c3ff0b) |
| ecl_outbuf pair / diode / tail | 1.06 / 0.93 / 0.65 V | tail 0.50 / 0.49 V (make sim, commit 2c3ff0b) |
| ecl_biasref shunt QV / PTAT diode QP | 1.10 / 1.11 V (1.15 at fast, 1.18 in a 10 ns VEE ramp) / 0.75 V (= VBE) | (make sim, commit 5d62d11) |

The data pair's off device holds VCE = VBE + (its base level - its collector level),
about 1.1 V; the highest stress is the clock pair's off device, whose collector (the
emitters of the idle upper pair) floats up to one small-current VBE below GND while its
emitter sits one VBE below the clock high level. The previous ECL latch (data and hold
pairs driven from followers) held 1.8-2.15 V there, above BVceo (make sim, commit 2c3ff0b).

The clock followers have their collectors on GND: their bases sit at the CML level
(0 / -0.4 V), so a collector rail one VBE below GND would forward-bias their
base-collector junctions by ~0.9 V; on GND they hold at most 1.28 V (make sim, commit 2c3ff0b).

## The tail bias reference (ecl_biasref)

Every tail is an npn13G2 with its base on VBIAS and RT (rppd) to VEE: it carries
(VBIAS - VEE - VBE) / RT. The reference makes VBIAS - VEE a VBE plus a voltage that holds
against VEE and temperature, so the tail current is that voltage over RT and a latch's swing
I x RL a ratio of rppd resistors. The reference it replaces derived VBIAS from GND (a diode,
RREF and a diode-connected copy of the tail): the tail current followed GND - VEE, +-14 % for
VEE +-5 % (replica tail 1.72 mA at typ_vl, 2.27 at typ_vh; ecl_outbuf 330 mVp-p at fast_vl,
9.4 mA at fast_vh). A VBE multiplier referenced to VEE holds VEE but is CTAT (ecl_outbuf 449
mVp-p at fast, 324 at slow). What holds both is a VBE plus a PTAT-and-CTAT (bandgap-type) term,
referenced to VEE, npn13G2 and rppd only (make sim, commit 5d62d11):

    GND --RS1-- S --RS2-- R --RO-- VBIAS          R: regulated node, VBIAS: QV's collector
                          R --RBG-- B              B: QV's base
    QV (Nx=2): C VBIAS, B B, E --REV-- VEE         the VBE, and the shunt that holds R
    B --RCT-- VEE                                   CTAT: B's VBE over a resistor
    QP (Nx=8, diode): B -> EP --RPT-- VEE           PTAT: VBE(QV) + REV's drop - VBE(QP), over RPT

- **VBE + flat.** QV shunts R (through RO) and holds its base B at one VBE (plus REV's 39 mV)
  above VEE. RBG carries the CTAT current of RCT (0.47 mA) plus the PTAT current of RPT
  (0.20 mA: QV at 1.6 mA over two emitters against QP at 0.2 mA over eight), sized so that
  R - B = RBG x (CTAT + PTAT) holds over -40..125 C. So R - VEE = VBE + a flat voltage, set by
  ratios of rppd; the tails see it less RO's drop (make sim-rc-sample, commit 5d62d11).
- **VEE.** RS1 + RS2 (620 ohm; two resistors, since 1.4 V at 2.3 mA is beyond one rppd of the
  rows' length at its Imax) feed R from GND, so their current follows VEE (2.06..2.44 mA over
  VEE +-5 %). The change lands in QV, and R rises by it times R's output resistance (about
  110 ohm). RO, of that resistance (117 ohm), sits between R and QV's collector, which is VBIAS:
  the same change of current drops across it, and VBIAS - VEE holds. RO is sized so that the
  replica tail's current holds, its own Early effect included (make sim, commit 5d62d11).
- **No start-up circuit.** With GND - VEE applied, RS1/RS2 pull R up until QV conducts; the
  circuit has no state without current. The bench ramps VEE from 0 V in 1 us; on the RC netlist
  at fast_vl and slow_vh a 10 ns ramp reaches the steady current within 100 ns and a 100 us ramp
  ends on it, VCE <= 1.18 V throughout (make sim-rc-sample, commit 5d62d11).
- **Sizes.** 2 npn13G2, 7 rppd, 1 ptap1; 2.25 mA from VEE (the previous reference: 2.0 mA);
  59 sites (28.3 um). RBG (w = 1.3 um), RO and RS2 float in the VEE row between two of the cell's own
  nets (the generator's floating resistors need heads wide enough for two stubs); RCT and RPT
  stand on VEE at w = 0.5 um (0.50 and 0.26 mA at worst against 0.60 mA Imax) (make sim-rc-sample, commit 5d62d11).
- **Output resistance.** VBIAS feeds the bases of every tail of a block: 100 uA of base current
  (a DEMUX's ~20 latch tails and four output tails, 72 mA at beta ~700; npn13G2's beta at 2 mA
  is 490 at 27 C, ~280 at 125 C) lowers VBIAS by 11.2 mV typ (112 ohm; 9.2..13.8 mV over the
  corners) on the schematic and 16.7 mV (167 ohm; 14.7..19.3 mV) on the RC netlist, 3.9 % and
  5.8 % of the tail current. The previous reference: 10 mV, 3.5 % (make sim-rc-sample, commit 5d62d11).

The bench (tb_ecl_biasref.sp, sim/run.py) checks what the reference is for, a replica latch
tail on VBIAS (npn13G2 Nx=1, RT rppd w=2 l=0.5 um to VEE, its collector two VBE below GND where
a latch tail's collector sits): 2.0 mA +- 15 % (docs/specification.md, Tail current; cells/ecl_biasref/recipe.py BENCH: ecl_outbuf's tail
is four of these and is held to 8 mA +- 15 %; its swing window 340..460 mVp-p is the same
+-15 %), unloaded, with 100 uA drawn from VBIAS, and after the VEE ramp; every npn's VCE at every
instant of the three runs. The damage case shortens RBG (l = 1 um): 0.44 mA, tail_current fails (make sim, commit 5d62d11).

Numbers per corner are the build's: the README's corner table (`make
readme`, tail current, swing, delay, divider and VBIAS per corner) and `reports/rc_table.md`
(every RC bench). What they show: the schematic replica tail moves little with VEE and
temperature; what remains is rppd's sheet (res_bcs, res_wcs): the current is a voltage over RT,
whose body follows the sheet and whose heads do not. On the RC netlist the wiring in series
with RO (a single-cut Via1 is 9 ohm; QV's 1.6 mA flows through it) lowered VBIAS - VEE: RO,
at the unit width, left the RC-extracted typ tail at 1.83 mA and the loaded one at slow, -5 %
VEE, below the window. RO is now twice the unit width (two Via1 cuts at each end, the same
117 ohm) and RBG (l = 2.73 um) centres the RC corners in the window. VBIAS's own wiring, pin
to QV's collector (about 20..30 ohm), still adds to the output resistance (the droop at
100 uA on the RC netlist is about 1.5 x the schematic's) (make sim-rc-sample, commit 299b376).

## Output driver (ecl_outbuf)

Differential pair Q1/Q2 (Nx = 4, 2 mA per emitter at full current; ICmax 3.5 mA per
emitter), 50 ohm back-termination loads RL1/RL2 (rppd w = 8 um, l = 1.27 um, 50 ohm,
1.0 mA/um), tail QT (Nx = 4, base VBIAS) with RT = 23 ohm (rppd w = 8.7 um, l = 0.5 um):
RT/4 less the 2.4 ohm that the RC extraction finds in series with it in the laid-out cell
(the emitter bar's Via1 cuts onto RT's head, 1.3 ohm, and the VEE rail from the cell's edges,
1.2), so that the laid-out tail is 4 x the latch's replica tail: 7.92 mA typ, 7.03 wcs on the
RC netlist (8.6 / 7.57 in the schematic, whose tail has no wiring; the C-only netlist the
same). A diode-connected npn QD (Nx = 4) sits between
the pair's common emitter and the tail collector, in the place of a latch's clock pair:
without it the tail would hold VCE = -VBIAS = 1.57 V (measured 1.56 V), with it 0.65 V.
Inputs A/AN at the collector level of a slice. Each output loaded by 50 ohm to GND (the
bench's 2 x 50 ohm; CML outputs sit near GND, so an AC-style termination to GND is the
DC-coupled equivalent): Y high 0 V, Y low -0.21 V, **409 mVp-p differential settled typ,
375 wcs on the RC netlist** (428 / 391 in the schematic; 486 / 458 mVp-p including the edge
overshoot with the bench's ideal 10 ps input edges). Unloaded (50 ohm back-termination only) the swing doubles to 0.4 V per side (make sim-rc-sample, commit 2c3ff0b).

The 1:2 DEMUX drives CH1 (Q1/Q1N) and CH2 (Q2/Q2N) through two ecl_outbuf; every DEMUX
bench run (pattern, model comparison, swing, maximum rate) has each output loaded by
50 ohm to GND.

## Spare latch (ecl_spare_latch)

The CML latch, flat, with its inputs tied: D = GND (data high), DN = its own QN (low),
the transparent-phase clock transistor Q5 diode-connected (base on its collector ED: it
carries the whole tail and puts ET one VBE below ED, where a real clock would), the
hold-phase clock transistor Q6 with its base on VBIAS (about 0.2 V below ET: off). It is
permanently transparent with D = 1: Q = GND, QN = -0.40 V, I(VEE) = one tail (2.02 mA typ,
1.78 mA wcs). DC test: Q within 50 mV of GND, Q-QN > 150 mV, current 2.0 mA +- 25 % (make sim, commit 2c3ff0b).

## Drives (`<cell>_2`)

A drive 2 is its base with every current doubled and every voltage kept (README, Drive
strengths): each npn13G2 has twice the emitters, so each emitter still carries 2 mA (ICmax
3.5 mA) at the same VBE and fT; each resistor is twice as wide at the same length, half the
value, so every I x R (the swing, the tail degeneration, the follower's pull-down) and every
current per um of width (1.0 mA/um in RL and RT, against rppd's 1.2 mA/um) is drive 1's. The
levels and the VCE of every device group are therefore drive 1's: on the schematic the
latch's worst VCE is 1.464 V (drive 1: 1.462), the divider's 1.467 (1.465), ecl_outbuf_2's
1.063 V (1.063), ecl_clkbuf_2's 1.259 V (1.260), and on the RC netlists of every corner none
exceeds 1.464 V. The 50 ohm input terminations of ecl_databuf_2 and ecl_clkbuf_2 keep their
50 ohm (`RTERM` has `line=True`): the line arriving at the input is the same at any drive, so
a drive 2 buffer loads its source as drive 1 does and drives twice the load behind it (make sim-rc-sample, commit 080e52d).

**ecl_outbuf_2** is what a drive means for a 50 ohm driver: two 50 ohm lines from each output
(a scope and an analyser on one channel, or one 25 ohm line), at the same 400 mVp-p
differential: 16 mA into 25 ohm back-terminations in parallel with the two lines (25 ohm), 2
x 16 mA x 12.5 ohm. Its bench and its Liberty load each output with 50 ohm / DRIVE
(`levels.LINE_OHM`); its stated current is its base's times DRIVE (16 mA +- 15 %) (make sim, commit 080e52d).

**No ecl_spare_latch_2.** A spare latch drives nothing until a metal fix wires it in; its
cost is the tail it burns meanwhile (5.5 mW, on every spare placed). Which load a future fix
will drive is not known when the spares are placed, and a drive-2 spare would burn 11 mW on
every spare for the few fixes that might need it; the function a spare holds is the latch's,
which drive 1 provides. Spares stay drive 1 (make sim, commit 080e52d).

**What the extraction shows.** On the schematic and the C-only netlists a drive 2 is drive 1
at twice the current (the latch: 3.0 ps CK/D->Q at typ either way; the divider's top input
125 / 100 GHz typ / wcs on the schematic against 120 / 100, 105 / 90 GHz C only against
90 / 75), and its Liberty delay grows about half as fast with load (ecl_dlatch_lo_2 CK->Q
+1.8 ps from 2 to 30 fF per leg at typ, ecl_dlatch_lo +3.5 ps). On the RC netlists the wiring
is not scaled with the current: the generator sizes a resistor's connection by its width
(docs/generator.md), but the rails (Metal1, the template's width) and the wires between npn
terminals (a tail's collector to its clock pair, the pairs' common emitters, the collector
nets) are drive 1's while they carry twice the current against half the resistances. Where
that shows (reports/rc_table.md) (make sim-rc-sample, commit 080e52d):

- ecl_outbuf_2: the VEE rail from the cell's edge to RT (2.6 ohm) and the tail's emitter
  bar (0.9 ohm) sit in series with RT's 11.5 ohm (drive 1: 1.2 and 1.3 ohm with 23 ohm),
  so the RC tail carries 14.0 mA at typ (81 % of the schematic's 17.25; drive 1 92 %), in
  the stated 16 mA +- 15 %, but 12.8 at slow, below it; the swing across 2 x 25 ohm is 378
  mVp-p at typ, 353 at slow. (Before RT was sized for drive 1's wiring and the Nx = 4 rules
  of docs/generator.md: 13.0 mA, 354 / 330 mVp-p.) With the VEE wiring's resistance removed from the RC netlist the
  current is 14.8 mA, with all of it 16.3 mA. Laid out instead as two ecl_outbuf side by side
  (a composed row: TopMetal1 straps feed the rails) the tail held 14.2 mA, but the second
  half reached the output pins through 55..175 ohm of Metal3 trunk and Via2 cuts and the swing
  fell to 324 mVp-p: not a fix (make sim-rc-sample, commit 9873eb6).
- ecl_div2_2: RC top input 75 GHz at typ (drive 1: 80; the floor is 80), 55 at slow (60). With
  the collector nets' wire resistance (Q, QN and the master's outputs) removed it reaches
  95 GHz, with all wire resistance 105. Composed of an ecl_dlatch_lo_2 and an ecl_dlatch_hi_2
  slice (straps, latches solved alone) it reached 70 GHz: not a fix either (make sim-rc-sample, commit 080e52d).
- ecl_tsdff_2 passes, with the weakest margin: its RC tails carry 77 % of the schematic's
  current (drive 1 86 %) and its swing is 785 mVp-p at typ (905) (make sim-rc-sample, commit 080e52d).

What would fix them is in the generator: wires and via cuts between npn terminals sized by
the current they carry (done for npns of four emitters or more, docs/generator.md; a drive 2's
two-emitter npns keep one column), and power straps or wider rails on a solved cell above a
few mA (as composed cells have them).
