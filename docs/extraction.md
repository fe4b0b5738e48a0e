# Post-layout extraction

`make pex` extracts every laid-out, LVS-clean cell with **klayout-pex** (`kpex`, PyPI, pinned
with its dependencies in `requirements-pex.txt`, installed by `flow/pex.mk` into its own
Python 3.12 venv `.venv-pex`, with `uv` when it installs, else pip):
`kpex extract --pdk ihp-sg13g2 --gds <cell>.gds --cell <cell> --2.5D --mode CC`.
`flow/pex_netlist.py` turns its netlist into `build/pex/<cell>/<cell>.pex.spice`, a drop-in
for the schematic subckt: the schematic's name and pin order, `sub!` global again, devices
as `X` instances of the kit's subckts (`npn13G2`, `rppd`, `ptap1` ...), no `$` in names, a
rail that crosses a cell without being its pin (VBIAS in ecl_clkbuf) tied to 0 for its
capacitance, unlabelled nets numbered `pex_1, pex_2 ..` in the order of their first device
terminal and the capacitors sorted by their nodes: kpex's LVS numbers those nets differently
from run to run (ecl_demux14's netlists of one layout were 818 lines apart), ngspice's result
moves with the order of its nodes (ecl_demux14's RC swing by 5 mV, its worst VCE by 80 mV),
and one layout must give one netlist (`flow/rc_netlist.py` names the nets of its kpex
database as the C-only netlist does). It stops with one line (exit 2, nothing written) when the kit or kpex is
missing, and (exit 1) when any device terminal shares its net with no other device or pin:
an npn13G2 emitter left unconnected, as Magic 8.3 leaves it with the kit's tech, or a cut
wire. `make sim-pex` runs the schematic benches (`sim/run.py`, both corners, every check
unchanged) on these netlists; `sim/report_pex.py` writes the schematic / extracted table
(`build/sim-pex/sim_extracted.md`, copy in `reports/sim_extracted.md`). A cell joins by
being laid out (`LAYOUT_CELLS`) and having a bench: the DEMUX needs nothing else (make sim-rc-sample, commit 21febf8).

Results (`reports/sim_extracted.md`, schematic / extracted): every logic cell matches its
Verilog model at both corners; ecl_div2 toggles up to <!-- fig:bench:sim:ecl_div2:typ:fmax_GHz:%.0f -->120<!-- /fig --> / <!-- fig:bench:sim-pex:ecl_div2:typ:fmax_GHz:%.0f -->95<!-- /fig --> GHz at typ and <!-- fig:bench:sim:ecl_div2:wcs:fmax_GHz:%.0f -->100<!-- /fig --> / <!-- fig:bench:sim-pex:ecl_div2:wcs:fmax_GHz:%.0f -->80<!-- /fig --> GHz
at wcs, ecl_div4 up to <!-- fig:bench:sim:ecl_div4:typ:fmax_GHz:%.0f -->115<!-- /fig --> / <!-- fig:bench:sim-pex:ecl_div4:typ:fmax_GHz:%.0f -->85<!-- /fig --> GHz typ and <!-- fig:bench:sim:ecl_div4:wcs:fmax_GHz:%.0f -->95<!-- /fig --> / <!-- fig:bench:sim-pex:ecl_div4:wcs:fmax_GHz:%.0f -->70<!-- /fig --> GHz wcs (its first stage carries the
followers' bases); the 1:2 DEMUX passes the pattern of "10Gbps Demultiplexer using SiGe HBT" (section III, Fig. 6) at 10 Gb/s at both corners
with <!-- fig:bench:sim-pex:ecl_demux12:typ:swing_diff_mVpp:%d -->428<!-- /fig --> / <!-- fig:bench:sim-pex:ecl_demux12:wcs:swing_diff_mVpp:%d -->391<!-- /fig --> mVp-p (extracted, typ / wcs) across 2 x 50 ohm and no npn above 1.6 V. The extracted divider's gap
to the schematic is the wiring: the slice model keeps two
switching nets off neighbouring tracks and off the tracks beside the bias line
(`coupling_rules()` in `gen/src/slice_model.cpp`), which took the extracted divider from
70 to 90 GHz at the same widths; what remains in the DEMUX is mostly the divided clock
crossing the row on Metal3 (about 65 fF per line) (make sim-pex, commit 8a17fa2).

**Rates are measured as a lab measures them** (`sim/eye.py`, `eye_run()` in `sim/run.py`):
PRBS7 into D, each output loaded by 50 ohm, and each channel sampled at the centre of its
own eye, found from its own zero crossings (circular mean of the crossing times modulo the
channel's unit interval, plus half of it). The eye width is the unit interval less the
crossings' peak-to-peak spread, the eye height the lowest one less the highest zero at the
centre. A rate passes when the divided clock is locked (every rising edge belongs to one
input edge, rounded around the edges' own mean delay, not floored), every channel decodes
at least 24 bits after settling (12 input bits, 24 for the 1:4) against the input at its
own latency, the channels hold their stated positions in the word, and every eye is at
least 40 mV high. The clock-to-data phase is set as with a bench's delay line: CK rising
at mid-bit first, then data delays of 0.5, 0.25, 0.75 bit until one passes (a divided
clock out of lock is not retried). The maximum is read on a grid (dividers 40..200 GHz in
5 GHz steps; ecl_demux12 10..120 Gb/s in 5 Gb/s steps; ecl_demux14 in 10 Gb/s steps, to fit
CI): the highest point at and below which every point passes; the sweep stops at the first
failure; nothing is bisected. `result.json` keeps `rate_max_eye_Gbps` (also `fmax_GHz`),
the grid, the first failing point, the eye at the top rate and every run's eyes
(`eye_sweep`); ecl_demux12 also keeps `rate_max_fixed_phase_Gbps`, the same runs sampled
at a fixed 1.5 bit periods after the CK edge that each divided-clock edge follows (the
former rule; what a capture clocked off the divided clock would see) (make sim-pex, commit 054b970).

| DEMUX (eye centre, Gb/s) | schematic typ / wcs | extracted typ / wcs | extracted fixed phase typ / wcs |
|---|---|---|---|
| ecl_demux12 | <!-- fig:bench:sim:ecl_demux12:typ:rate_max_eye_Gbps:%.0f -->110<!-- /fig --> / <!-- fig:bench:sim:ecl_demux12:wcs:rate_max_eye_Gbps:%.0f -->90<!-- /fig --> | <!-- fig:bench:sim-pex:ecl_demux12:typ:rate_max_eye_Gbps:%.0f -->80<!-- /fig --> / <!-- fig:bench:sim-pex:ecl_demux12:wcs:rate_max_eye_Gbps:%.0f -->70<!-- /fig --> | <!-- fig:bench:sim-pex:ecl_demux12:typ:rate_max_fixed_phase_Gbps:%.0f -->60<!-- /fig --> / <!-- fig:bench:sim-pex:ecl_demux12:wcs:rate_max_fixed_phase_Gbps:%.0f -->50<!-- /fig --> |
| ecl_demux14 | not swept (function at 10 Gb/s only) | <!-- fig:bench:sim-pex:ecl_demux14:typ:rate_max_eye_Gbps:%.0f -->60<!-- /fig --> / <!-- fig:bench:sim-pex:ecl_demux14:wcs:rate_max_eye_Gbps:%.0f -->60<!-- /fig --> | - |

ecl_demux14 at 10 Gb/s, both corners, schematic and extracted: the 110001... pattern gives
CH1 100.., CH2 110.., CH3 010.., CH4 011.. (the dividers start where the operating point
leaves them; the bench starts the pattern one bit later when the word boundary does not
fall where the stated outputs need it, and reports the shift and the rotation; with a 6-bit
pattern and a 4-bit word only the parity of the start matters), PRBS7
decodes on all four channels in their order, the Verilog model agrees at CH1's eye centres,
the swing is <!-- fig:bench:sim-pex:ecl_demux14:typ:swing_diff_mVpp:%d -->427<!-- /fig --> / <!-- fig:bench:sim-pex:ecl_demux14:wcs:swing_diff_mVpp:%d -->388<!-- /fig --> mVp-p (typ / wcs, extracted) across 2 x 50 ohm, and no npn exceeds
<!-- fig:benchmax:sim-pex:ecl_demux14:typ+wcs:vce_max:%.2f -->1.34<!-- /fig --> V. Extracted, it fails first at <!-- fig:bench:sim-pex:ecl_demux14:typ:rate_first_fail_Gbps:%.0f -->70<!-- /fig --> Gb/s typ (its second stage, CH4, with every data phase):
the second 1:2 pairs sample the first stage's outputs on CKD, which arrives after a
divider, a follower and a millimetre of Metal3, late in the first stage's two-bit window.
The specification's floors for it (docs/specification.md, Speed: demux14-typ, demux14-wcs) are not met (make sim-pex, commit 054b970).

What the extraction has: every device with its drawn parameters (npn13G2 le/we/Nx, rppd
w/l), the coupling capacitance between nets and each net's capacitance to the substrate
(`sub!`). What it misses:

- wire and via resistance (mode CC; kpex's R and RC modes fail on layouts holding an npn):
  the C-only netlists have none; the RC netlists (next section) add it;
- the contact heads of the resistors are the model's (`postsim=0`), the ptap1 keeps the
  kit's default 262.8 ohm, and the npn model scales with Nx only (le/we are carried, unused); (make pex, commit 6da3639)
- anything outside the cell: the neighbours in a row, the rails' resistance, the package;
- kpex runs its own copy of the IHP LVS deck on the system `klayout` to find devices and
  nets and compares nothing: the kit's LVS (`make lvs`) is what ties a layout to its
  schematic, and a cell that fails it is not extracted.

## Wire resistance (RC netlists) and corners

`make rc` writes `build/rc/<cell>/<cell>.rc.spice` (and `rc.json`, the resistances) for every
extracted cell: `flow/rc_netlist.py` (run in `.venv-pex`: KLayout 0.30's `klayout.pex`)
takes the nets kpex's own LVS run found (its lvsdb: each net's shapes per layer, each device
terminal's shapes) and extracts each net's resistor network with `RNetExtractor` on
Metal1..TopMetal2 and Via1..TopVia2, with the sheet resistance (RPSQ) and the via resistance
(RPV of a cut of AREA) read from the kit's `libs.tech/parasitics/itf/sg13g2_typ.itf`
(Metal1 0.110, Metal2..5 0.088 ohm/sq, Via1..4 9 ohm a cut). Ports: each device terminal is
the device's own Metal1 of the net (an npn's bars over its contacts and stripes over its
emitter windows, a resistor's over the contacts of its head, a tap's over its contacts; a MIM
plate's on its own metal), never wiring drawn over the device's area; each pin its text, and a pin on a
Metal1 rail that spans the cell is fed at both side edges (its neighbours in a row), a pin on
a composed cell's power strap (GND, VEE on TopMetal1) at both of the strap's ends (what a
block's power grid joins to it). Every kpex capacitance is split over the nodes of its net by
the wire area nearest each node, each piece to the nearest node of the other net. A rail's
network (with a composed cell's straps and via stacks, thousands of mesh nodes that carry no
signal) is reduced to its ports, every mesh node eliminated: exact between the ports at DC,
its capacitance on the nearest port. The whole network is then reduced (`flow/rc_reduce.py`,
TICER: a wire node that is neither a device terminal nor a pin and whose time constant, its
capacitance over its resistors' conductance, is below 10 fs is removed by the star-mesh
transform, its capacitances moved to its neighbours by conductance): exact at DC, an error
of order 2 pi f tau (0.6 % at 100 GHz); nearly every wire node is that quick (the DEMUX: 616
of 643), and its benches run about twice as fast. `tests/rc/t_rc_reduce.py` checks the
reduction on a rail-like network: every resistance between kept nodes unchanged, the
admittance at 100 GHz within 1 %, terminals kept, order-independent. Last, a coupling
capacitance below 10 aF between two signal nodes is grounded at both ends (each node keeps its
total; a sign-off extractor's coupling threshold, StarRC's default being 3 fF): 0.9 % of
ecl_demux14's capacitance but 8357 of its 13602 capacitors, whose PRBS7 run then takes 114 s
instead of 194 with its outputs 0.4 mV rms from the ungrounded netlist's (`COUPLING_MIN` in
`flow/rc_netlist.py`, checked in the same test). Every net joining two devices, or a device and a
pin, rails included, gets its network; `flow/rc_check.py` (run by `make rc`) fails a netlist
in which one does not. `make sim-rc` runs every bench on the RC netlists at every corner
(`build/sim-rc/<cell>_<corner>/result.json`, the format of `build/sim-pex`), and
`sim/report_rc.py` writes `build/sim-rc/rc_table.md` (copy `reports/rc_table.md`): schematic /
C-only / RC per cell at typ and wcs with the tail, emitter and worst net resistances, then
every RC bench per corner (make rc, commit d368b2f).

Corners (`sim/corners.py`, which runs `sim/run.py` unchanged): `typ` and `wcs` as before
(27 C, VEE -2.7 V, ideal VBIAS); `fast` (hbt_bcs/res_bcs/cap_bcs, -40 C), `slow`
(hbt_wcs/res_wcs/cap_wcs, 125 C), and `typ_vl/typ_vh`, `fast_vl/fast_vh`, `slow_vl/slow_vh`
with VEE -2.565 / -2.835 V (-2.7 V +- 5 %). Beyond typ/wcs VBIAS comes from an instance of
ecl_biasref (the RC netlist of it in `sim-rc`), fed from a VEE source of its own so that
I(VEE) stays the cell's; every check and limit is sim/run.py's, the rate floors of fast are
typ's and of slow wcs's. CI (2 cores) runs `make sim-rc-sample`: typ and slow on every
cell, the other seven corners on ecl_dlatch_lo, ecl_div2, ecl_outbuf, ecl_biasref and
ecl_clkbuf (`RC_CI_CORNERS`, `RC_SAMPLE_CELLS` in `flow/rc.mk`); `make sim-rc` runs all.
The figure `rc-benches` (tech/targets.json) counts the sampled benches that fail. Each
bench's CPU time is in `build/sim-rc/<cell>_<corner>/cpu.txt` (ecl_demux14's, the longest,
about 250 CPU-s a corner), CI's wall time per stage in `reports/ci_time.json` (make sim-rc-sample, commit d368b2f).

What the RC netlists still miss: the list is in the README ("What the extraction still misses").

Findings, first (190 RC benches, 45 failed; no npn above 1.52 V at any corner): the wire
resistance was 40-80 ohm on the latches' output and emitter nets, 12-13 ohm between each
tail's emitter and its RT (one Via1 is 9 ohm), 40-190 ohm along the DEMUX's divided clock and
30-50 ohm along its rails. Three cell faults came from wiring on high-current paths:
ecl_outbuf's tail, 12 ohm to its 25 ohm RT, ran at 5.9 mA typ (8 +- 15 %) and 322 mVp-p
(340..460); ecl_databuf's and ecl_clkbuf's 50 ohm input terminations read 445 mV (400 +- 40)
through 12 ohm; ecl_demux12, fed along its 0.42 um rail halves from the row's two ends
(31 ohm to its farthest VEE terminal, 42 to GND), drew 18 mA of its 35 (133 / 234 mVp-p).
The generator now sizes a resistor's connection by its width and gives composed cells power
straps ([generator.md](generator.md)). Since then (`make sim-rc-sample`: typ and slow on every
cell, every corner on the sampled five; `reports/rc_table.md`) (make sim-rc-sample, commit 5f53da7):

| RC netlist | typ before / after | slow before / after |
|---|---|---|
| ecl_outbuf I(VEE), swing | 5.88 mA, 322 mVp-p / 7.17 mA, 369 mVp-p | 6.25 mA, 350 / 7.48 mA, 396 (make sim-rc-sample, commit 5f53da7) |
| ecl_outbuf tail emitter to RT | 12.0 ohm / 2.9 ohm (four columns, as four unit tails) | (make sim-rc-sample, commit 4ce47b4) |
| ecl_databuf, ecl_clkbuf termination swing | 445, 445 mV / 414, 414 mV | 457, 458 / 428, 430 (make sim-rc-sample, commit 5f53da7) |
| pin to termination resistor | 10.7-11.7 ohm / 2.4 ohm | (make sim-rc-sample, commit 4ce47b4) |
| ecl_demux12 I(VEE), swing (Q1 / Q2), top rate | 17.6 mA, 133 / 234 mVp-p, 40 Gb/s / 30.6 mA, 350 / 362 mVp-p, 55 Gb/s | 18.5, 154 / 255, 30 / 30.6, 362 / 374, 50 (make sim-rc-sample, commit 4ce47b4) |
| ecl_demux12 rails to the farthest terminal, GND / VEE | 41.9 / 27.9 ohm / 22.5 / 2.3 ohm | (make sim-rc-sample, commit 4ce47b4) |
| ecl_div4 I(VEE), top rate | 8.36 mA, 70 GHz / 9.14 mA, 70 GHz | 8.68, 55 / 9.50, 55 (make sim-rc-sample, commit 5f53da7) |

(Resistances: each rail and tail network solved exactly, as `flow/rc_netlist.py` now does; its
former pseudo-inverse was off by up to an ohm on nets whose wires span 0.004 to 9 ohm.) The
DEMUX's rails now reach every tail and load within 2.3 ohm; at its operating point GND sags
15 mV and VEE rises 24 mV at most (165 and 186 before), the latter under XB1's RT, which is
why Q1 swings 12 mV less than Q2. What is left on GND (22 ohm, 72 mV) is its two
divided-clock followers' collectors: it lowers their VCE, not the clock's levels. The
latches, flip-flops, ecl_biasref and the companion cells are unchanged (the same layout):
their tails' 12-13 ohm leaves their current 8-10 % below the C-only netlist's, as in
ecl_biasref, which they mirror. The straps cost the C-only netlists little: ecl_div4 80 GHz
typ (85 before), 70 wcs; ecl_demux12 80 / 65 Gb/s as before. Still not passing: ecl_div2
(80 GHz typ, 65 wcs, 60 slow; floors 80 / 70) and ecl_div4 (70 typ, 55 slow); ecl_outbuf at
wcs (6.41 mA: the C-only netlist is already at 7.16, -10.5 %, and the wiring takes the 10 % it
takes from every tail) and at the low-VEE corners (typ_vl 6.33 mA, 326 mVp-p); ecl_biasref's
loaded bench at slow_vl (below) and ecl_antenna's 1.8 nA at 125 C (stated < 1 nA; the cell is
now an n-well diode to GND, docs/cells-and-status.md, 1.2 pA there). A slice's
own rails are still fed at its side edges only: ecl_tsdff (132 um, three tails) sees 24 mV on
VEE and 31 mV on GND at its middle; in a block its rails need the block's grid. These
findings predate the VEE-referenced ecl_biasref (docs/levels.md, "The tail bias reference"):
the previous one derived VBIAS from GND, so the tail current followed VEE (+-14 % for +-5 %),
its own bench failed at every VEE corner and ecl_outbuf left its window even on the C-only
netlists (330 mVp-p at fast_vl, 466 at slow_vh, 9.4 mA at fast_vh). With the new reference
ecl_outbuf keeps 7.28..8.56 mA and 374..409 mVp-p on the C-only netlists at every corner that
takes VBIAS from it, and the RC reference holds a replica tail within 1.80..2.16 mA; its
loaded bench (100 uA drawn from VBIAS) fails at slow_vl (1.683 mA) (make sim-rc-sample, commit 4ce47b4).

Second pass: the ports, and the wiring of the high-current paths. A port used to be the
net's Metal1 anywhere inside the device's box (its terminals' bounding box, the substrate
terminal's included, which reaches past the npn's isolation): a channel track that crossed
an npn's area was part of its terminal, so its resistance and its Via1 cuts were not counted.
ecl_outbuf's 8 mA tail node (the tail's collector to the diode's emitter, three Via1
junctions) read 2.1 ohm and was 32; ecl_div2's tail node 4.9 and was 36, its pex_16 output net
23 and was 68. The port is now the device's own metal (above: the net's Metal1 within 0.35 um,
`NPN_M1_REACH`, of the terminal's contacts or emitter windows, as far as the PCell's bars and
stripes reach past them); `tests/rc/t_rc_ports.py` checks every npn port of every cell against
the PCell's own Metal1 of its terminals (`build/footprints.json`): the former ports fail it in
every cell (ecl_databuf's output collector port held 0.86 um2 against the PCell's 0.44). With the true resistance, and before the change
below, 20 of 98 sampled RC benches failed (16 with the former ports). Then the generator (docs/generator.md, "Connections sized by their
current"): a tail of four emitters or more meets its degeneration resistor on a bar with as
many cuts as the resistor's head and the emitter strip hold (ecl_outbuf: 12, tail emitter to
RT 2.8 -> 1.3 ohm), and such an npn's collector and emitter stubs get a column per emitter
(four: ecl_outbuf's tail node 32 -> 10.6 ohm, its pair's emitter node 26 -> 11, each output
to its load 14 -> 6); ecl_outbuf's RT is now RT/4 less the 2.4 ohm its laid-out wiring adds
(23.0 ohm, cells/ecl_outbuf/recipe.py), so that the extracted tail, not the schematic's, is
four replica tails. ecl_outbuf on its RC netlist, mA and mVp-p across 2 x 50 ohm (make sim-rc-sample, commit 68d29ed):

| corner | typ | typ_vl | typ_vh | wcs | fast | fast_vl | fast_vh | slow | slow_vl | slow_vh |
|---|---|---|---|---|---|---|---|---|---|---|
| before | 7.23, 373 | 7.15, 369 | 7.18, 370 | 6.45, 344 | 7.80, 388 | 7.83, 390 | 7.75, 385 | 6.55, 347 | 6.48, 343 | 6.60, 350 |
| now | 7.92, 409 | 7.83, 405 | 7.94, 410 | 7.03, 375 | 8.68, 433 | 8.45, 423 | 8.65, 431 | 7.16, 380 | 7.07, 375 | 7.24, 384 |

The schematic's tail is 8.6 mA (typ, 428 mVp-p) and 7.57 at wcs, inside the same window.
ecl_demux12 at slow (349 mVp-p at its weaker output) passes with it; 13 sampled RC benches
still fail: ecl_div2's rate at every corner but fast (75 GHz typ, 65 wcs, 55 slow; floors
80 / 70: its Nx = 1 npns' bars hold one Via1 cut, and every net of the loop crosses two to
four of 9 ohm each), ecl_div2_2 and ecl_div4 likewise; ecl_outbuf_2 at slow (12.8 mA, 14.0 at typ:
its 16 mA reaches RT through 2.6 ohm of a slice's Metal1 VEE rail, a fifth of its 11.5 ohm
degeneration); ecl_demux14 at slow (279 mVp-p at its weakest output): its tails draw about
180 uA of base current at 125 C (beta ~280) from the one ecl_biasref of the bench, which is
stated for 100 uA, and its VBIAS line (111 ohm to the farthest tail, fed at both ends) and
rails add to the droop. Measured on its RC netlist at slow, outputs in mVp-p: 282..296 as
it was; VBIAS wiring zeroed 290..299, rail wiring zeroed 300..309, two references in
parallel 309..324, three 317..335. A .nodeset on the reference's output (sim/corners.py)
is a start hint only: where ngspice finds no operating point from it (ecl_outbuf with the
reference at slow_vh), sim/bench_core.py runs the deck once more without it (make sim-rc-sample, commit 9873eb6).
