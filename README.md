# urchin-slices

Emitter-coupled / current-mode logic (ECL/CML) cells for IHP SG13G2, made of npn13G2 SiGe
HBTs: the slices of a 1:2 demultiplexer (D-latches, master-slave and tristage flip-flops,
toggle divider, data and clock buffers, tail-bias reference) and their companion cells.
Each slice is a fixed-height differential cell whose device placement and Metal1/Metal2
routing are solved with z3 by a C++17 generator, checked with Boost.Polygon, placed over
the kit's own PCells by KLayout, and signed off with the kit's DRC and LVS decks.

## Two commands

```sh
make          # build the library: generator, laid-out cells (GDS, LEF, PNG), DRC, LVS, status table,
              # extraction (kpex) and the Liberty/LEF views in build/lib
make test     # the tests: C++ unit tests, solver honesty, DRC/LVS, the XOR against the kit's cells,
              # the damage suite (every damage class on every cell), schematic and extracted
              # benches, Liberty/OpenSTA checks, the OpenROAD block (DRC, LVS, PNG), and the
              # list of figures not yet met (reports/figures.md)
```

A fresh machine of the project's kind (Debian 13 with the IHP kit in `$PDK_ROOT`, KLayout,
xschem, ngspice, Icarus Verilog; see `.ci/run` for what it installs when missing) needs
nothing else. `make` creates a project venv `.venv` and installs the pinned PyPI package
`z3-solver` (requirements.txt); the generator is compiled against the `z3++.h` and
`libz3.so` **inside that wheel** (`.venv/.../site-packages/z3/include` and `lib`, linked with
an rpath), never Debian's z3. Defaults: `PDK_ROOT=/opt/pdk`,
`PYTHON_EXE=/opt/eda/bin/python3` (the Python with the `klayout` module that the kit's
`run_drc.py`/`run_lvs.py` need); override either on the command line.

Outputs go to `build/` (never committed): `build/cells/<cell>/` holds `<cell>.gds`,
`<cell>.lef`, `<cell>.png`, the generator's own shapes `<cell>.own.gds`, the placement
script `<cell>.place.py`, and the DRC/LVS results; `build/array/` the abutment array.
`make status` prints (this machine, 8 cores; the last column is the kit's CMOS cell of the
same function, area from the kit's LEF):

```
cell               sites x tracks      um2 devices   DRC   LVS  solve s  kit CMOS cell (um2)
ecl_dlatch_lo             93 x 40    750.0      11     0  PASS     8.84  sg13g2_dlhq_1 (30.8)
ecl_dlatch_hi             93 x 40    750.0      11     0  PASS     5.03  sg13g2_dlhq_1 (30.8)
ecl_msdff                184 x 40   1483.8      22     0  PASS    17.68  sg13g2_dfrbp_1 (52.6)
ecl_tsdff                275 x 40   2217.6      33     0  PASS    27.48  -
ecl_div2                 184 x 40   1483.8      22     0  PASS    21.26  -
ecl_spare_latch           93 x 40    750.0      11     0  PASS    16.96  sg13g2_dlhq_1 (30.8)
ecl_databuf               51 x 40    411.3       9     0  PASS     0.56  sg13g2_buf_1 (7.3)
ecl_clkbuf                54 x 40    435.5       9     0  PASS     1.56  sg13g2_buf_1 (7.3)
ecl_outbuf                99 x 40    798.3       8     0  PASS     0.36  -
ecl_biasref               28 x 40    225.8       5     0  PASS     0.04  -
ecl_tap                    3 x 40     24.2       1     0  PASS     0.01  -
ecl_fill                   1 x 40      8.1       0     0  PASS     0.00  sg13g2_fill_1 (1.8)
ecl_tiebias                6 x 40     48.4       2     0  PASS     0.01  sg13g2_tielo (7.3)
ecl_decap                 29 x 40    233.9       1     0  PASS     0.01  sg13g2_decap_4 (7.3)
ecl_antenna                6 x 40     48.4       2     0  PASS     0.01  sg13g2_antennanp (5.4)
ecl_fill2                  2 x 40     16.1       0     0  PASS     0.00  sg13g2_fill_2 (3.6)
ecl_fill4                  4 x 40     32.3       0     0  PASS     0.00  sg13g2_fill_4 (7.3)
ecl_fill8                  8 x 40     64.5       0     0  PASS     0.00  sg13g2_fill_8 (14.5)
ecl_demux12              895 x 40   7217.3     100     0  PASS    15.30  -
ecl_div4                 422 x 40   3403.0      51     0  PASS     1.27  -
ecl_demux14             2247 x 40  18119.8     254     0  PASS   205.96  -
ecl_array                       -        -       -     0  PASS        -  -
```

The abutment array (`make array`) places every laid-out cell in three rows: R0, a
mirrored row sharing the GND rail with it, and R0 again sharing the VEE rail; the kit's
full DRC runs on it and LVS compares it against a netlist of the same instances
(`build/array/ecl_array.cdl`, written with the array). Pin texts are left out of the
array's copies of the cells, since flat extraction would make each one a top-level pin;
the rails and bias lines carry labels of their own.

`ecl_demux12` is **composed**, not solved flat (a flat model of its 61 npn13G2 found no
width within its probe budget): it is a row of its laid-out slices (ecl_div2, ecl_msdff,
ecl_tsdff, two ecl_outbuf) plus one *glue* slice that the generator solves for the top
level's own devices (the divided-clock followers and a tap). Rails and the bias line join
by abutment. `gen/src/compose.cpp` reads each slice's LEF, and z3 chooses the order of the
slices and, for each net between slices, one Metal3 trunk track and the Metal2 pin stub of
every slice where its Via2 lands; an end whose stubs cannot reach the trunk's track lands
on a Metal3 pad and climbs to the trunk on Metal4 (fewest such jogs first, then the
shortest trunks). The result is one cell with one LEF macro, checked like the others.
Composed cells are listed in `COMPOSED_CELLS` in the Makefile and nest one level only.
`ecl_div4` is composed the same way: two ecl_div2 and a glue slice holding the two
followers that bring the first stage's output (collector level) down to the second
stage's clock level, and a tap.

**ecl_demux14 is built by `make demux14`, not yet by `make` or `make test`** (`LATER_CELLS`
in the Makefile): layout, DRC, LVS, extraction, its extracted benches at both corners and
its damaged copies, and it records its benches' figures in `reports/ecl_demux14_benches.json`, which the figures list reads (`tests/demux14/check_damage.sh`: CH1/CH2 swapped in the schematic fails
LVS and the PRBS7 check; the divided clock cut in the layout fails LVS). On 2 cores its
solve (about 200 s), the OpenROAD block's pin access to it (about 15 CPU-minutes; it is not
in the block) and its extracted benches (about 15 CPU-minutes) would take CI past its 60
minutes; it is also not in the abutment array (the kit LVS's flat comparison of three copies
of its 254 devices did not finish in 10 minutes). Its schematic-level bench runs in `make
sim` like every other cell's, for its function at 10 Gb/s (no rate sweep: its rate is
judged extracted). `make report` builds it.

`ecl_demux14` (the 1:4 DEMUX, paper Fig. 1(c)) is **flattened to slices**, not nested: its
schematic instantiates the slices themselves (two ecl_div2, three ecl_msdff, three
ecl_tsdff, four ecl_outbuf) and its own four followers, so it is one level of composition
like ecl_demux12, with one LEF macro (2247 sites, 254 devices). A row of more than eight
blocks is too many orders for z3's optimiser (a free order ran 15 minutes): such a row
follows the schematic's instance order, the glue after the first child that shares a net
with it (`kFreeOrder` in `compose.cpp`); z3 still chooses every track and landing
(about 200 s). The divide chain: ecl_div2 on CK, followers (CKH = CK/2, the first 1:2
stage's clock), a second ecl_div2 clocked on CKHN (it toggles at CKH's falling edge),
followers (CKD = CK/4, the two second-stage 1:2 pairs' clock and the word-clock output).
Clocked on CKH's falling edge, the second stage samples the first stage's outputs one bit
period after they change instead of at the edge where they change. Of a word of four input
bits b0 (earliest) .. b3, CH1 (Q1) = b0, CH2 = b1, CH3 = b2, CH4 = b3.

### Companion cells

- `ecl_decap`: one cap_cmim (w 11.76 um, l 12.76 um: 227 fF by the kit's area and
  perimeter specs; 227.0 fF typ / 249.6 fF wcs from the bench's AC sweep, 1 MHz..10 GHz,
  checked within 15 % of the drawn value) between GND (top plate, TopMetal1) and VEE
  (bottom plate, Metal5). The generator draws its connection to the rails: on each rail a
  row of stacked Via1..Via4 under Metal2..Metal4 pads; the bottom plate reaches down to the
  VEE pads on Metal5; on the GND side a Metal5 island rises from the rail's pads to a
  TopVia1 row under a TopMetal1 strap that covers the top plate. Every upper metal keeps
  half of Mn.e (TopMetal1: half of TM1.b) from the cell's edges, and the plate, wider than
  Mn_f_w, Mn.f less that half, so that two decaps abut in any orientation. The cap is as
  tall as these stacks allow (a taller one is refused, naming the height it may reach) and
  a decap holds no other device. Its LEF carries Metal3..TopMetal1 as obstructions.
- `ecl_antenna`: a dantenna (0.78 x 0.78 um) with its cathode (the n+ diffusion, pin d1)
  on the signal pin A, a Metal2 stub, and its anode on the substrate `sub!`, which the
  cell's own ptap1 ties to VEE. The kit PCell's Metal1 ends flush with its contacts
  (M1.c1); the generator adds Metal1 over the contacts with the M1.c1 endcap all round.
  Bench: reverse leakage with A at GND (0.30 nA typ and wcs, stated < 1 nA).
- `ecl_fill`, `ecl_fill2`, `ecl_fill4`, `ecl_fill8`: no devices, the three rails (GND,
  VEE, VBIAS) across; the generator takes a filler's width from its name (`<cell>_fill<N>`
  is N sites; one site less is UNSAT, naming `cell.width>=N(filler)`).

The kit's xschem npn13G2 symbol writes Nx into the CDL as `m=@Nx`, which the kit's LVS
reader takes as a multiplier of Nx = 1 devices while the layout extracts Nx = 4, m = 1;
`sim/schgen.py` gives multi-emitter instances (ecl_outbuf) their own `lvs_format` that
states `Nx=@Nx m=1`. No kit file is changed.

Other targets: `make netlist` (schematics to `build/netlist/<cell>.spice` and `.cdl`),
`make sim` (schematic-level benches, see below), `make pex` / `make sim-pex` (post-layout
extraction and the same benches on it, next section), `make report` (`reports/demux_report.md` from the extracted benches: per slice and
per DEMUX rate, swing, current, power, energy per bit, the followers' share of the divide
chain, the paper's figures beside ours; eye diagrams in `build/report/`), `make reference` (copies the reference
papers from `../shared/reference/` into `docs/reference/`), `make readme` (regenerates the
template table below from `tech/template.json`).

## Post-layout extraction

`make pex` extracts every laid-out, LVS-clean cell with **klayout-pex** (`kpex`, PyPI, pinned
with its dependencies in `requirements-pex.txt`, installed by `flow/pex.mk` into its own
Python 3.12 venv `.venv-pex`, with `uv` when it installs, else pip):
`kpex extract --pdk ihp-sg13g2 --gds <cell>.gds --cell <cell> --2.5D --mode CC`.
`flow/pex_netlist.py` turns its netlist into `build/pex/<cell>/<cell>.pex.spice`, a drop-in
for the schematic subckt: the schematic's name and pin order, `sub!` global again, devices
as `X` instances of the kit's subckts (`npn13G2`, `rppd`, `ptap1` ...), no `$` in names, a
rail that crosses a cell without being its pin (VBIAS in ecl_clkbuf) tied to 0 for its
capacitance. It stops with one line (exit 2, nothing written) when the kit or kpex is
missing, and (exit 1) when any device terminal shares its net with no other device or pin:
an npn13G2 emitter left unconnected, as Magic 8.3 leaves it with the kit's tech, or a cut
wire. `make sim-pex` runs the schematic benches (`sim/run.py`, both corners, every check
unchanged) on these netlists; `sim/report_pex.py` writes the schematic / extracted table
(`build/sim-pex/sim_extracted.md`, copy in `reports/sim_extracted.md`). A cell joins by
being laid out (`LAYOUT_CELLS`) and having a bench: the DEMUX needs nothing else.

Results (`reports/sim_extracted.md`, schematic / extracted): every logic cell matches its
Verilog model at both corners; ecl_div2 toggles up to 120 / 90 GHz at typ and 100 / 75 GHz
at wcs, ecl_div4 up to 115 / 85 GHz typ and 95 / 70 GHz wcs (its first stage carries the
followers' bases); the 1:2 DEMUX passes the paper's pattern at 10 Gb/s at both corners
with 404 / 370 mVp-p across 2 x 50 ohm and no npn above 1.6 V. The extracted divider's gap
to the schematic is the wiring: the slice model keeps two
switching nets off neighbouring tracks and off the tracks beside the bias line
(`coupling_rules()` in `gen/src/slice_model.cpp`), which took the extracted divider from
70 to 90 GHz at the same widths; what remains in the DEMUX is mostly the divided clock
crossing the row on Metal3 (about 65 fF per line).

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
former rule; what a capture clocked off the divided clock would see).

| DEMUX (eye centre, Gb/s) | schematic typ / wcs | extracted typ / wcs | extracted fixed phase typ / wcs |
|---|---|---|---|
| ecl_demux12 | 110 / 90 | 80 / 65 | 55 / 45 |
| ecl_demux14 | not swept (function at 10 Gb/s only) | 60 / 50 | - |

ecl_demux14 at 10 Gb/s, both corners, schematic and extracted: the 110001... pattern gives
CH1 100.., CH2 110.., CH3 010.., CH4 011.. (the dividers start where the operating point
leaves them; the bench starts the pattern up to three bits later until the word boundary
falls where the stated outputs need it, and reports the shift and the rotation), PRBS7
decodes on all four channels in their order, the Verilog model agrees at CH1's eye centres,
the swing is 401 / 365 mVp-p (typ / wcs, extracted) across 2 x 50 ohm, and no npn exceeds
1.33 V. Extracted, its second stage fails first (CH4 at 70 Gb/s typ with every data phase):
the second 1:2 pairs sample the first stage's outputs on CKD, which arrives after a
divider, a follower and a millimetre of Metal3, late in the first stage's two-bit window.
The issue's targets (80 Gb/s typ, 64 Gb/s wcs extracted) are not met.

What the extraction has: every device with its drawn parameters (npn13G2 le/we/Nx, rppd
w/l), the coupling capacitance between nets and each net's capacitance to the substrate
(`sub!`). What it misses:

- wire and via resistance (mode CC; kpex's R and RC modes fail on layouts holding an npn):
  the C-only netlists have none; the RC netlists (next section) add it;
- the contact heads of the resistors are the model's (`postsim=0`), the ptap1 keeps the
  kit's default 262.8 ohm, and the npn model scales with Nx only (le/we are carried, unused);
- anything outside the cell: the neighbours in a row, the rails' resistance, the package;
- kpex runs its own copy of the IHP LVS deck on the system `klayout` to find devices and
  nets and compares nothing: the kit's LVS (`make lvs`) is what ties a layout to its
  schematic, and a cell that fails it is not extracted.

### Wire resistance (RC netlists) and corners

`make rc` writes `build/rc/<cell>/<cell>.rc.spice` (and `rc.json`, the resistances) for every
extracted cell: `flow/rc_netlist.py` (run in `.venv-pex`: KLayout 0.30's `klayout.pex`)
takes the nets kpex's own LVS run found (its lvsdb: each net's shapes per layer, each device
terminal's shapes) and extracts each net's resistor network with `RNetExtractor` on
Metal1..TopMetal2 and Via1..TopVia2, with the sheet resistance (RPSQ) and the via resistance
(RPV of a cut of AREA) read from the kit's `libs.tech/parasitics/itf/sg13g2_typ.itf`
(Metal1 0.110, Metal2..5 0.088 ohm/sq, Via1..4 9 ohm a cut). Ports: each device terminal is
the net's metal inside the device (Metal1; a resistor's over the contacts of its head, a
tap's over its contacts; a MIM plate's on its own metal); each pin its text, and a pin on a
Metal1 rail that spans the cell is fed at both side edges (its neighbours in a row). Every
kpex capacitance is split over the nodes of its net by the wire area nearest each node, each
piece to the nearest node of the other net. Every net joining two devices, or a device and a
pin, rails included, gets its network; `flow/rc_check.py` (run by `make rc`) fails a netlist
in which one does not. `make sim-rc` runs every bench on the RC netlists at every corner
(`build/sim-rc/<cell>_<corner>/result.json`, the format of `build/sim-pex`), and
`sim/report_rc.py` writes `build/sim-rc/rc_table.md` (copy `reports/rc_table.md`): schematic /
C-only / RC per cell at typ and wcs with the tail, emitter and worst net resistances, then
every RC bench per corner.

Corners (`sim/corners.py`, which runs `sim/run.py` unchanged): `typ` and `wcs` as before
(27 C, VEE -2.7 V, ideal VBIAS); `fast` (hbt_bcs/res_bcs/cap_bcs, -40 C), `slow`
(hbt_wcs/res_wcs/cap_wcs, 125 C), and `typ_vl/typ_vh`, `fast_vl/fast_vh`, `slow_vl/slow_vh`
with VEE -2.565 / -2.835 V (-2.7 V +- 5 %). Beyond typ/wcs VBIAS comes from an instance of
ecl_biasref (the RC netlist of it in `sim-rc`), fed from a VEE source of its own so that
I(VEE) stays the cell's; every check and limit is sim/run.py's, the rate floors of fast are
typ's and of slow wcs's. CI (2 cores) runs `make sim-rc-sample`: typ and slow on every
cell, the other seven corners on ecl_dlatch_lo, ecl_div2, ecl_outbuf, ecl_biasref and
ecl_clkbuf (`RC_CI_CORNERS`, `RC_SAMPLE_CELLS` in `flow/rc.mk`); `make sim-rc` runs all.
The figure `rc-benches` (tech/targets.json) counts the sampled benches that fail. Times:
`make rc` about 5 s a cell (the DEMUX 10 s); CI's set (92 benches) 9.5 min on 2 cores
(17 CPU-min); `make sim-rc`, all 190 benches, about 60 CPU-min (20 min with -j4 on a shared
8-core machine), the DEMUX 4 min a corner.

What the RC netlists still miss:

- the metal and via resistance is the ITF's typical value at every corner and temperature
  (the kit gives no other ITF); no contact (Cont) resistance is extracted: what lies under
  Metal1 (npn contacts, the rppd heads, the ptap1) is the device model's (rppd `postsim=0`:
  its head resistance is counted once, by the model);
- a device terminal's own metal inside the device is one node (the npn's emitter strip
  and its Metal2, a collector bar), and a MIM capacitor is kpex's plain capacitance;
- the capacitance split is by area nearest each node, not by field solution per segment;
- the rails are fed at the cell's two side edges only: no power grid above them, no package.

Findings (reports/rc_table.md; 190 RC benches, 45 fail; no npn above 1.52 V at any corner):
the wire resistance is 40-80 ohm on the latches' output and emitter nets, 12-13 ohm between
each tail's emitter and its RT (one Via1 is 9 ohm), 40-190 ohm along the DEMUX's divided
clock and 30-50 ohm along its rails. The latches, flip-flops, ecl_spare_latch, ecl_tap,
ecl_decap, ecl_tiebias and the fillers pass at every corner (their tail current 8-10 % below
the C-only netlist's). Not passing, cell faults the RC extraction found:
- ecl_div2: 80 GHz typ, 65 wcs, 60 slow (C only 90 / 75; floors 80 / 70);
- ecl_outbuf: the tail's 12 ohm to its 25 ohm RT takes the current to 5.9 mA typ (8 +- 15 %)
  and the swing to 322 mVp-p (340..460);
- ecl_databuf, ecl_clkbuf: the 50 ohm input terminations read 445 mV (400 +- 40) through
  their wiring;
- ecl_demux12: the rails (fed at the row's two ends) halve its current (35 -> 18 mA typ),
  133 / 234 mVp-p, top rate 27.5 Gb/s typ, 23 wcs; with ideal rails it keeps 29 mA, 331 mVp-p;
- at the VEE corners ecl_biasref's VBIAS leaves -1.57 +- 0.05 V (it follows VEE), and at
  125 C ecl_antenna leaks 1.8 nA (stated < 1 nA).
High-current connections need more cuts and wider wire, the DEMUX power straps over its
rails. Even on the C-only netlists ecl_outbuf leaves its window at fast_vl (330 mVp-p),
slow_vh (466) and fast_vh (9.4 mA): the tail current follows VEE (+-14 % for +-5 %) because
ecl_biasref derives it from GND - VEE. A VBE-multiplier loop referenced to VEE (tried at
schematic level: VBIAS - VEE moves 6 mV for +-5 %) rejects VEE but is CTAT (ecl_outbuf
449 mVp-p fast, 324 slow); holding both needs a bandgap-type reference, not yet made.

## Liberty and OpenSTA

`make liberty` (part of `make`) characterises every logic cell with ngspice on its
**extracted** netlist at typ and wcs (`sim/liberty.py`, recipes per cell in its `CELLS`
table; make fragment `sim/liberty.mk`) and writes `build/lib/urchin_slices_<corner>.lib`.
It also writes `build/lib/urchin_slices.lef`: our SITE (`urchin_slice`, 0.48 x 16.8 um)
and every laid-out cell's macro. It also writes the netlist views `build/lib/urchin_slices.v` (every cell's Verilog model, its power pins GND/VEE/VBIAS behind `ifdef USE_POWER_PINS`, connected through in composed cells), `urchin_slices.cdl` (the LVS netlists) and `urchin_slices.spice` (the simulation netlists), each subcircuit once (`flow/lib_views.py`). The committed copies in `lib/` must be byte-equal to these
(`make views` refreshes them; `tests/views/t_liberty.sh` fails otherwise). How a differential cell becomes Liberty:

- a pair (D/DN, CK/CKN, A/AN in; Q/QN, Y/YN out) is driven and measured as one signal, the
  difference of its two nodes; every delay is taken where the difference crosses zero (the
  library's 50 % thresholds) and every transition between 20 % and 80 % of the differential
  swing. The true pin carries the function and the arcs; the complement input is a pin with
  its own capacitance and no arcs; the complement output has the mirrored arcs (QN's
  cell_rise is Q's cell_fall) and function `IQN` / `!A`;
- NLDM tables over input transition (4, 10, 25 ps) and load (2, 10, 30 fF on each output
  leg to GND; ecl_outbuf also drives its 50 ohm loads); setup and hold as scalars by
  bisection (about 0.6 ps) for rising and falling data; input capacitance from an AC run at
  1 GHz; `cell_leakage_power` is the static power |I(VEE)| x 2.7 V, because the tails and
  followers burn their current always (a latch: 5.5 mW);
- pg_pins GND (primary_power, 0 V), VEE (primary_ground, -2.7 V) and, where the cell uses
  it, VBIAS (internal_power, -1.57 V);
- the tristage flip-flop samples D on the falling edge and shows it at the next rising
  edge: its Liberty is a flip-flop clocked on `!CK` (setup/hold falling) whose Q arc is
  `rising_edge`. ecl_demux12 has no Liberty of its own: OpenSTA times it as a netlist of
  library cells (`flow/sta/ecl_demux12_sta.v`), with ecl_clkbuf standing in for its two
  divided-clock followers. ecl_demux14 likewise (`flow/sta/ecl_demux14_sta.v`,
  `flow/sta/demux.tcl` with `DEMUX=ecl_demux14`): two ecl_div2, one ecl_clkbuf for each pair of followers, the six
  flip-flops and four ecl_outbuf; CKD is a clock generated from CKH's edges 2, 4, 6;
- ecl_div4 holds two state bits, which one Liberty `ff` group cannot state: its Q/QN carry
  the CK->Q arcs (`rising_edge`) and no `function`.

`tests/views/t_liberty.sh` re-simulates one arc per timed cell at each corner off the
table's grid (7 ps, 5 fF) and checks it against the table's lookup within 10 %; a copy
with the latch's CK->Q table halved fails it. `tests/views/t_sta.sh` reads both libraries
in OpenSTA (no warning allowed), times the DEMUX netlist at 10 Gb/s at both corners, and
compares OpenSTA's clock-to-Q of the latch with ngspice on the extracted netlist (7.0 ps
against 6.9 ps typ).

## Block flow (`make block`, a prerequisite of `make test`)

`flow/block.mk` runs plain OpenROAD Tcl (`flow/openroad/block.tcl`, no ORFS Makefile) on
`blocks/ecl_block.v` (a DEMUX-like chain plus one instance of every laid-out cell): the
kit's tech LEF, our `SITE` (`build/block/site.lef`, written from the template), every cell
LEF; rows abutted (they share their GND and VEE rails), alternating R0/MX, core origin on a multiple of the row height;
GND/VEE/VBIAS by `global_connect` and `pdn` (Metal1 rail stripes, a VBIAS stripe for each
row orientation, a Metal2/Metal3 ring promoted to pins); placement, `ecl_fill*` fillers,
`global_connect` again; global and detailed routing on Metal2-Metal5; `check_power_grid`
per supply before and after routing; the router's pin-access data per pin
(`flow/openroad/pin_access_report.py`). The cells' GDS are merged into the routed DEF
(`flow/openroad/merge.py`, the kit's layer map), and the kit's full DRC and LVS run on it,
the reference being the Verilog turned into CDL with the cells' schematics
(`flow/openroad/v2cdl.py`). `flow/openroad/lef_check.py` checks every cell LEF against its
GDS (each pin on its own net's metal, all metal covered by pins and OBS, >= 2 on-grid
Via2 access points per signal pin). Results: `build/block/block.json`, the PNG
`build/block/ecl_block.png`.

The rows abut: every cell keeps pSD and EXTBlock half their spacing from its top and bottom
edges (`SliceRules::edge_keep`), so any two cells share a rail in any orientation; the
abutment array and the block's full DRC check it, and the damage suite's "rule lowered"
class shows the keep is used (a cell rebuilt with pSD_b/EXTB_b halved fails pSD.b/EXTB.b
when abutted).

## Sign-off that cannot be fooled

Every check in `make test` is shown to fail on a damaged input and to pass on the original:

- **XOR against the kit** (`flow/klayout/kit_xor.py`, `tests/flow/t_kit_xor.sh`): every cell,
  flattened, against every cell of the kit's `sg13g2_stdcell` and `sg13g2_io` GDS (130 cells)
  in R0, MX, MY and R180, aligned by the bounding box of Activ + GatPoly + Metal1 (layers from
  the kit's `sg13g2.lyp`); it fails when all three XORs of any pair are empty. A pair whose
  bounding box or per-layer area differs cannot XOR to nothing in any orientation and is
  settled without the full XOR; every other pair gets it. Self-test: a renamed copy of
  `sg13g2_inv_1` and of an io cell, and a mirrored and moved copy, are flagged; a copy with
  one Metal1 box added or moved is not.
- **The damage suite** (`flow/damage_suite.py`, `tests/flow/t_damage_suite.sh`; table in
  `build/damage/damage.md`, printed at the end of every CI run): on every laid-out cell,
  | class | damage | must be caught by |
  |---|---|---|
  | a1 | one Metal1 shape moved to 2 grid steps below M1_b from its nearest neighbour | the kit DRC reporting M1.b |
  | a2 | the cell rebuilt from a copy of the rules with one solver spacing constant halved: the first (Mn_b, M1_b, Act_b, V1_b, Vn_b, pSD_b+EXTB_b, ...) that changes the solved shapes | the kit DRC reporting that constant's rule on the cell abutted on four sides, or the generator's own geometry check |
  | b | the only via (or contact) row joining one node: the first whose removal splits a group of device terminals | LVS |
  | c | D/CK, A/Y, CK/Q or Q/QN labels exchanged | LVS |
  | d | the Metal1/Metal2 of an inner node (a net with no pin) cut so that it splits | LVS |
  | e | one LEF pin moved 0.5 um off its shape | the LEF check naming the pin |
  | f | the CK->Q (A->Y) cell_rise table halved | the Liberty re-simulation |
  | g | a Metal1 strap across GND, VBIAS and VEE | LVS |
  A class that cannot apply says why in the table (a filler has no inputs and no inner node;
  composed cells have no Liberty view of their own); a class that applies and is not caught,
  or any original that is not clean, fails the test. The suite also shows that its own
  verdict can fail (an undamaged copy is reported NOT CAUGHT).
- **LVS of cells without devices** (`flow/lvs.py`): KLayout compares no circuit there, so the
  wiring's own nets are extracted (`flow/klayout/wiring.py`, the kit's metal stack from
  `sg13g2.map`) and each schematic pin must label exactly one net, no net may carry two pin
  names, and no label may sit on no metal or name no pin. A filler with its rails shorted
  (damage class g) and one with a pin text off its line fail.
- **Figures not yet met** (`tech/targets.json`, `flow/figures.py`, committed
  `reports/figures.md`): every speed, swing, energy, area and time target the library states,
  with the value the build measured and whether it is met. A target with no measurement yet
  (an RC extraction not written, a cell not built) is not met. `make figures` regenerates
  the table, `make views` copies it to `reports/`, a test checks the committed copy (timing
  values aside), CI prints the rows not met at the end of every run, and `make release`
  refuses, naming them, while any row is not met.
- **CI** (`.ci/run`) uses every core it is given (`CI_CORES=2` pins it to two), prints the wall time of each stage
  (install, library, sim, sim-pex, sim-rc, block, test) and writes `build/ci_time.json`; a full
  passing run on 2 cores is copied to `reports/ci_time.json`, the figure the 60-minute target
  reads. Each test script's wall time is printed beside its verdict.

## Where a cell's story lives

Everything about a cell is found by its name:

| what | where |
|---|---|
| schematic (the LVS reference, an xschem schematic with the kit's symbols, written by `sim/schgen.py` / `sim/schgen_more.py`) | `cells/<cell>/<cell>.sch` |
| Verilog behavioural model | `cells/<cell>/<cell>.v` |
| SPICE bench | `cells/<cell>/tb_<cell>.sp`, run by `sim/run.py` (`make sim`; table in `build/sim/`, short copy in `reports/sim_schematic.md`) |
| schematic source | the `.sch` files are written by `sim/schgen.py` / `sim/schgen_more.py`; edit there and rerun |
| layout recipe | the generator reads devices, nets and parameters from the schematic's CDL netlist; rows and routing are solved (see below) |
| laid-out views and results | `build/cells/<cell>/` |
| datasheet (function, pins, picture, size, measured current, swing, delay and rate per extraction and corner, Liberty figures, the kit's CMOS cell beside it) | `docs/cells/<cell>.md`, indexed in `docs/cells/README.md`, written by `make datasheets` (`flow/datasheet.py`), refreshed by `make views` |

The generator (`gen/`, C++17, CMake): `rules.cpp` reads the kit's DRC rule values by rule
name (`M1_b`, `V1_c1`, `npnG2_d1` ...; `flow/rules.py` collects them from the kit's deck,
including the few the deck writes as literals), `footprint.cpp` reads the kit PCells'
footprints and terminals as measured by `flow/klayout/footprints.py` (nothing typed in),
`netlist.cpp` reads the cell's CDL, `slice.cpp` sorts devices into rows, `slice_model.cpp`
is the SMT model (one function per rule family), `slice_layout.cpp` draws the solution,
`check.cpp` re-measures it with Boost.Polygon, and `gds_writer.cpp`/`view_writers.cpp`
write the views. `macro.cpp` reads a laid-out cell back from its LEF and `compose.cpp`
builds a row of them (the composed cells).

### Adding a cell

1. Describe its schematic in `sim/schgen.py` (the kit's symbols, the library's pin names,
   the substrate on the kit's global `sub!`), write `cells/<cell>/<cell>.v` and
   `cells/<cell>/tb_<cell>.sp`, and add the cell to `SIM_CELLS` in `sim/sim.mk`.
2. Add it to `LAYOUT_CELLS` in the Makefile. The generator places it if its devices fit the
   template: npn13G2 (any Nx) in the middle row with no terminal on VEE; resistors hanging
   from GND, standing on VEE, or floating in the VEE row between two other nets (heads wide
   enough for two stubs); ptap1 tying the substrate to VEE; dantenna in the VEE row
   (anode on the substrate, cathode on a signal net); one cap_cmim alone in its cell (top
   plate GND, bottom plate VEE). Otherwise it stops with one
   line naming the device it has no place for. Hierarchical schematics are flattened; each
   instance's npn13G2 stay together in the row, in schematic order. A cell that is a row
   of laid-out slices (its schematic instantiates them) goes in `COMPOSED_CELLS` instead.

## Supply and levels

One negative supply, GND = 0 V on top, **VEE = -2.7 V**. Every slice is a CML
(current-mode logic) series-gated current switch: the **data pair and the hold pair on
the upper level, driven at the collector level** (0 / -0.4 V), the **clock pair one VBE
lower**, one npn13G2 tail current source under them (base on the shared bias rail VBIAS,
emitter degenerated by RT to VEE) and 200 ohm resistor loads to GND. There are no
emitter followers inside a latch: Q/QN are the collector nodes and drive the next
latch's D/DN directly. Followers appear only where a signal must reach the clock level
(ecl_clkbuf, the DEMUX's divided clock). The 50 ohm outputs have their own driver,
ecl_outbuf. npn13G2 Nx = 1 everywhere except ecl_outbuf (Nx = 4). Substrate pins (npn S,
rppd body, ptap1 substrate side) on the one global net `sub!` (the kit's
`sg13g2_pr/sub.sym`; `.GLOBAL sub!` in both netlists), so every instance of every cell
shares the single substrate, as in the layout; each cell ties it to VEE with one ptap1. All resistors are rppd (260 ohm/sq typ, 286 wcs),
l <= 4 um, each with one terminal on GND, VEE or VBIAS, each within the kit PCell's Imax
(1.2 mA per um of width, `rppdG2_ipspec` in the kit's sg13g2_tech.json).

Figures: schematic level, ngspice, `hbt_typ/res_typ` and `hbt_wcs/res_wcs`, 27 C
(`make sim`, reports/sim_schematic.md).

| quantity | value | how it was set (measured typ / wcs) |
|---|---|---|
| VEE | -2.7 V | the stack is VBE (clock pair) + VBE (tail, degenerated): tail VCE min 0.54 V typ, 0.54 V wcs over every transient of the latch bench (0.50 V is where the tail starts to saturate) |
| VBIAS | -1.57 V (ecl_biasref: -1.573 typ, -1.570 wcs) | diode-connected copy of the tail with the same RT; reference current (GND - VBE - VBIAS) / RREF, RREF under a diode so its 0.7 V fits an l <= 4 um resistor |
| tail current | 2.02 mA typ, 1.79 mA wcs (latch I(VEE)) | RREF rppd w = 2 um, l = 2.2 um (~320 ohm) |
| RT (tail degeneration) | rppd w = 2 um, l = 0.5 um, 100 ohm | 0.2 V drop: mirrors VBIAS without eating headroom; 1.0 mA/um |
| RL (loads) | rppd w = 2 um, l = 1.27 um, 200 ohm typ | 0.40 V per side at the collectors; 1.0 mA/um |
| logic swing | 0 / -0.40 V per side; 0.80 Vp-p differential (0.81 typ, 0.78 wcs measured across the 10 GHz latch bench) | D/DN and Q/QN share this level |
| CK/CKN level | -0.87 / -1.27 V (mid -1.07 typ, -1.09 wcs at the ecl_clkbuf output) | one follower step below D/DN |
| follower current | 0.95 mA typ, 0.84 mA wcs per follower (clkbuf I(VEE) 1.89 / 1.68 mA for two) | pull-down = diode-connected npn + rppd w = 1.2 um, l = 3.44 um (~800 ohm) to VEE |
| buffer inputs (A/AN) | 0 / -0.4 V at the 50 ohm terminations | 800 mVp-p differential, as in the paper; rppd w = 8 um (8 mA at -0.4 V) |
| current per latch | 2.02 mA typ, 1.79 mA wcs | tail only |
| output swing across 2 x 50 ohm | **400 mVp-p differential nominal; bench window 340..460** (ecl_outbuf 404 typ / 370 wcs, DEMUX CH1/CH2 404 / 370) | ecl_outbuf: 8 mA into 50 ohm back-termination || 50 ohm load: 2 x 8 mA x 25 ohm |
| VCE limit | **1.6 V, every npn, every instant** | see below |

### Why the VCE limit is 1.6 V

npn13G2 BVceo is 1.4 V minimum / 1.6 V target (process spec), BVcbo 3.8 / 4.8 V, and the
kit's VBIC model carries `vce_max = 1.6 V`. An npn in these circuits sees its base driven
from a low impedance, so it would survive somewhat above BVceo (BVcer), but the kit gives
no figure for that; 1.6 V is the highest value the kit itself states, so the benches hold
every npn, in every bench, at every time point of every transient, to 1.6 V. The worst
seen is 1.47 V (the clock pair of the divider, below).

### VCE per device group (latch bench at 10 GHz, max over the transient, typ / wcs)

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

### Output driver (ecl_outbuf)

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

### Spare latch (ecl_spare_latch)

The CML latch, flat, with its inputs tied: D = GND (data high), DN = its own QN (low),
the transparent-phase clock transistor Q5 diode-connected (base on its collector ED: it
carries the whole tail and puts ET one VBE below ED, where a real clock would), the
hold-phase clock transistor Q6 with its base on VBIAS (about 0.2 V below ET: off). It is
permanently transparent with D = 1: Q = GND, QN = -0.40 V, I(VEE) = one tail (2.02 mA typ,
1.78 mA wcs). DC test: Q within 50 mV of GND, Q-QN > 150 mV, current 2.0 mA +- 25 %.

## Slice template

One source of truth, `tech/template.json`, read by the generator
(`gen/src/slice_template.cpp`); the table is generated from it and a test fails if it drifts.

<!-- template:begin (generated by flow/template_doc.py) -->
| item | value |
|---|---|
| slice height | 40 Metal1 tracks of 0.42 um = 16.80 um |
| site | 0.48 um (Metal2 track pitch); cell widths are whole sites |
| GND rail | Metal1, top edge, 0.42 um inside each cell (rail 0.84 um when rows abut) |
| VEE rail | Metal1, bottom edge, same width; the substrate (ptap1) ties to it |
| tail bias | VBIAS: its own Metal1 track, number 13 from the bottom, 0.24 um wide, full width (abutment pin) |
| signal pins | Metal2, on the 0.48 um tracks, each at least 3 Metal3 tracks (1.26 um) long |
| wires | Metal1 0.24 um on 0.42 um tracks, Metal2 0.2 um |
| tap pitch | a ptap1 at most 60 sites (28.80 um) from any npn13G2 |
<!-- template:end -->

Inside a slice, from the bottom: VEE rail; the VEE row (resistors standing on the rail,
ptap1); the bias line; the lower routing channel (Metal1 tracks); the npn13G2 row, its
substrate rings merged at a pitch of TRANS half-width + ring half-width + Act.b; the upper
channel; the GND row (load resistors hanging from the rail); GND rail. Each device
terminal leaves on a Metal2 stub (collector up, base down, emitter up or down as its net
needs) to a Metal1 track of its net; a net on both channels crosses the npn row on a
Metal2 feedthrough clear of every emitter strip; a net on GND, VEE or VBIAS reached by
routing drops from its track to its line. Activ and pSD keep half their spacing from
the cell's side edges and a tap's pSD is carried to the bottom edge, so any two cells
abut in any orientation.

## The generator's honesty

- The width is minimised in sites; a width one site below the optimum is UNSAT and the
  generator prints the unsat core in one line, exits 3 and writes nothing:
  `ecl_dlatch_lo: UNSAT at 118 sites; unsat core (11): cell.width=118 cell.left[slot 0] cell.right[slot 8] npn.pitch(Act.b)[slot 0,1] ...`
- Every solution is re-checked with Boost.Polygon (width, spacing between merged shapes,
  via enclosure and endcaps, Metal2 area) before any file is written; a hand-injected
  Metal2 spacing fault (`--inject-fault m2-space`) is caught (exit 4, nothing written).
- A fixed z3 seed, sorted iteration and a bounded number of wire-length descent steps
  (counted, not timed): the same source gives the same bytes (GDS, script, LEF).
- DRC is the kit's `run_drc.py --no_density` with the full (maximal) deck; LVS is the
  kit's `run_lvs.py`, whose verdict is read from the lvsdb cross-reference (it exits 0
  on a mismatch): every circuit, net and device must match, a pin present on one side
  only fails, and a layout pin paired with a schematic pin of another name fails (KLayout
  pairs pins by topology, so a label on the wrong net would otherwise pass). One
  exception, stated here: the kit's global substrate `sub!` becomes a schematic pin that
  no layout can label (the substrate has no text layer); it is accepted only when the
  netlist declares it `.GLOBAL`, and its net matched.
- The kit's PCell library writes preprocessed modules into `$TMPDIR` under fixed names;
  every KLayout run here gets a private `TMPDIR`, or parallel runs race.
