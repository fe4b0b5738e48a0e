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
              # extraction (kpex, C only and RC), the extracted benches the datasheets show,
              # and the views in build/lib (Liberty typ/fast/slow, LEF, Verilog, CDL, SPICE)
make test     # the tests: C++ unit tests, solver honesty, DRC/LVS, the XOR against the kit's cells,
              # the damage suite (every damage class on every cell), schematic and extracted
              # benches, Liberty/OpenSTA checks, the OpenROAD block (DRC, LVS, PNG), the test
              # harness itself, and the list of figures not yet met (reports/figures.md)
```

Every verdict is its own run's: a bench, DRC, LVS or block result is removed before its run
and written whole at its end, and a crash, a stop or a missing or garbled result reads FAIL,
never an earlier run's PASS; simulations and solves are bounded by counts (time points, z3
resource units), never by seconds. Which checks are shown failing on a damaged input, and
which are not yet (each a row of the list of figures not yet met): [docs/signoff.md](docs/signoff.md).

A fresh machine of the project's kind (Debian 13 with the IHP kit in `$PDK_ROOT`, KLayout,
xschem, ngspice, Icarus Verilog; see `.ci/run` for what it installs when missing) needs
nothing else. `make` creates a project venv `.venv` and installs the pinned PyPI package
`z3-solver` (requirements.txt); the generator is compiled against the `z3++.h` and
`libz3.so` **inside that wheel** (`.venv/.../site-packages/z3/include` and `lib`, linked with
an rpath), never Debian's z3. Defaults: `PDK_ROOT=/opt/pdk`,
`PYTHON_EXE=/opt/eda/bin/python3` (the Python with the `klayout` module that the kit's
`run_drc.py`/`run_lvs.py` need); override either on the command line.

Other targets: `make netlist` (schematics to `build/netlist/<cell>.spice` and `.cdl`),
`make sim` (schematic-level benches, see below), `make pex` / `make sim-pex` (post-layout
extraction and the same benches on it, [docs/extraction.md](docs/extraction.md)), `make report` (`build/report/demux_report.md` from the extracted benches: per slice and
per DEMUX rate, swing, current, power, energy per bit, the followers' share of the divide
chain, the figures of "10Gbps Demultiplexer using SiGe HBT" (section III, Table 2) beside ours; eye diagrams and the rate sweep as PNGs beside it, each with axes, units, rate,
corner and extraction, drawn by `flow/plots.py` with matplotlib from `requirements-plot.txt`, which make installs into `.venv`), `make views` (copies the
regenerated views, datasheets and reports over the committed ones in `lib/`, `docs/cells/`
and `reports/`; the tests compare each committed copy with the regenerated one),
`make reference` (copies the reference documents, named by their titles, from `../shared/reference/` into
`docs/reference/`), `make readme` (regenerates the template table below from
`tech/template.json`, the corner table from the RC benches, and every figure marked
`<!-- fig:KEY -->` in README.md and docs/*.md from the file of the run that makes it,
`flow/doc_figures.py`; a figure no build remakes names its run instead, as "(make TARGET,
commit HASH)": the make target that measured it and the commit that recorded it;
`tests/flow/t_doc_figures.sh` holds both against the build and the history), `make bench` (the speed, area and solve-time figures beside their targets, from one build). `make em` (every wire, via, contact and device of every cell against the kit's DC current
limits, SG13G2 Process Specification section 2.15, in every input and stored state at typ and
slow; build/em/<cell>/em.md worst first, build/em/em.md every cell; [docs/signoff.md](docs/signoff.md), Electromigration).
What the library promises, each figure with its reason: [docs/specification.md](docs/specification.md).

## Where a cell's story lives

Everything about a cell is in its folder `cells/<cell>/`; adding a cell is adding a folder
([docs/generator.md](docs/generator.md), "Adding a cell"):

| what | where |
|---|---|
| recipe: pins, how it is laid out (solved or composed), its bench and checks, its Liberty recipe, the kit's CMOS cell beside it, and its schematic drawn from the circuit families of `sim/circuits.py`; a preset derives from another cell's (`BASE`), a drive is its base at `DRIVE` times the current ([Drive strengths](#drive-strengths)) | `cells/<cell>/recipe.py` (read by `sim/cells.py`; make's cell lists come from the folders) |
| schematic and symbol (the LVS reference, xschem, the kit's symbols; written from the recipe by `python3 sim/schgen.py <cell>`, committed, checked against the recipe by the tests) | `cells/<cell>/<cell>.sch`, `.sym` |
| Verilog behavioural model (a drive's: its base's, renamed by `sim/schgen.py`) | `cells/<cell>/<cell>.v` |
| SPICE bench deck (a preset may use its base's) | `cells/<cell>/tb_<cell>.sp`, run by `sim/run.py` with the bench kind its recipe names (`sim/bench_*.py`; `make sim`, table in `build/sim/`, copy in `reports/sim_schematic.md`) |
| its figures' targets, its clocks for OpenSTA (composed cells) | `cells/<cell>/targets.json`, `cells/<cell>/<cell>.sdc` |
| layout | the generator reads devices, nets and parameters from the schematic's CDL netlist; rows and routing are solved ([docs/generator.md](docs/generator.md)); views and results in `build/cells/<cell>/` |
| damage cases of its benches (test inputs) | `tests/cases/damage/<cell>.txt` |
| datasheet (function, pins, picture, size, measured current, swing, delay and rate per extraction and corner, a DEMUX's eye and rate sweep or a slice's bench transient, Liberty figures, the kit's CMOS cell beside it) | `docs/cells/<cell>.md`, indexed in `docs/cells/README.md`, written by `make datasheets` (`flow/datasheet.py`), refreshed by `make views` |

## Supply and levels

The limits and levels, each with its reason: [docs/specification.md](docs/specification.md)
(Supply and levels, Tail current, Corners and extraction); the table below is how they are
met.

One negative supply, GND on top, **VEE = -2.7 V**. Every slice is a CML
(current-mode logic) series-gated current switch: the **data pair and the hold pair on
the upper level, driven at the collector level** (0 / -<!-- fig:swing-in-v -->0.4<!-- /fig --> V), the **clock pair one VBE
lower**, one npn13G2 tail current source under them (base on the shared bias rail VBIAS,
emitter degenerated by RT to VEE) and <!-- fig:r-rl -->200<!-- /fig --> ohm resistor loads to GND. There are no
emitter followers inside a latch: Q/QN are the collector nodes and drive the next
latch's D/DN directly. Followers appear only where a signal must reach the clock level
(ecl_clkbuf, the DEMUX's divided clock). The 50 ohm outputs have their own driver,
ecl_outbuf. npn13G2 Nx = 1 everywhere except ecl_outbuf (Nx = 4) and the drives 2
(twice their base's, [below](#drive-strengths)). Substrate pins (npn S,
rppd body, ptap1 substrate side) on the one global net `sub!` (the kit's
`sg13g2_pr/sub.sym`; `.GLOBAL sub!` in both netlists), so every instance of every cell
shares the single substrate, as in the layout; each cell ties it to VEE with one ptap1. All resistors are rppd (260 ohm/sq typ),
l <= 4 um, each with one terminal on GND, VEE or VBIAS (two of ecl_biasref's float between its own nets), each within the kit PCell's Imax
(1.2 mA per um of width, `rppdG2_ipspec` in the kit's sg13g2_tech.json).

Figures: schematic level, ngspice, `hbt_typ/res_typ` and `hbt_wcs/res_wcs`, 27 C
(`make sim`, reports/sim_schematic.md).

| quantity | value | how it was set (measured typ / wcs) |
|---|---|---|
| VEE | -2.7 V | the stack is VBE (clock pair) + VBE (tail, degenerated): tail VCE min 0.54 V typ, 0.54 V wcs over every transient of the latch bench, 0.50 V where the tail starts to saturate (make sim, commit 2c3ff0b) |
| VBIAS | VEE + <!-- fig:vbias-vee -->1.13<!-- /fig --> V: <!-- fig:vbias-ideal -->-1.57<!-- /fig --> V at VEE -2.7 V (ecl_biasref <!-- fig:bench:sim:ecl_biasref:typ:vbias_vee_V:%.3f -->1.125<!-- /fig --> V above VEE typ, <!-- fig:bench:sim:ecl_biasref:wcs:vbias_vee_V:%.3f -->1.140<!-- /fig --> wcs; it moves with VEE by design; typ/wcs benches keep an ideal <!-- fig:vbias-ideal -->-1.57<!-- /fig --> V) | ecl_biasref, referenced to VEE: a VBE (its shunt QV) plus a voltage that holds over VEE and temperature (a PTAT and a CTAT current in one rppd), see [docs/levels.md](docs/levels.md) |
| tail current | <!-- fig:bench:sim:ecl_dlatch_lo:typ:i_vee_mA:%.2f -->2.02<!-- /fig --> mA typ, <!-- fig:bench:sim:ecl_dlatch_lo:wcs:i_vee_mA:%.2f -->1.79<!-- /fig --> mA wcs (latch I(VEE)); a replica tail on ecl_biasref within <!-- fig:recipe:ecl_biasref:BENCH['tail_mA']:%.1f -->2.0<!-- /fig --> mA +- <!-- fig:recipe:ecl_biasref:BENCH['tol']:%.0f:100 -->15<!-- /fig --> % at every corner (VEE +- <!-- fig:vee-tol -->5<!-- /fig --> %, -40..125 C; the corner table below, generated) | that voltage over RT: VEE and temperature move it little, rppd's sheet most ([docs/levels.md](docs/levels.md)) |
| RT (tail degeneration) | rppd w = <!-- fig:rt-w -->2<!-- /fig --> um, l = <!-- fig:rt-l -->0.5<!-- /fig --> um, <!-- fig:r-rt -->100<!-- /fig --> ohm | <!-- fig:rt-drop -->0.2<!-- /fig --> V drop: mirrors VBIAS without eating headroom |
| RL (loads) | rppd w = <!-- fig:rl-w -->2<!-- /fig --> um, l = <!-- fig:rl-l -->1.27<!-- /fig --> um, <!-- fig:r-rl -->200<!-- /fig --> ohm typ | <!-- fig:swing-in-v2 -->0.40<!-- /fig --> V per side at the collectors |
| logic swing | 0 / -<!-- fig:swing-in-v2 -->0.40<!-- /fig --> V per side; <!-- fig:swing-in-vpp -->0.80<!-- /fig --> Vp-p differential (<!-- fig:bench:sim:ecl_dlatch_lo:typ:swing_diff_mVpp:%.2f:0.001 -->0.90<!-- /fig --> typ, <!-- fig:bench:sim:ecl_dlatch_lo:wcs:swing_diff_mVpp:%.2f:0.001 -->0.86<!-- /fig --> wcs measured across the latch bench) | D/DN and Q/QN share this level |
| CK/CKN level | <!-- fig:ck-hi -->-0.88<!-- /fig --> / <!-- fig:ck-lo -->-1.28<!-- /fig --> V (mid <!-- fig:bench:sim:ecl_clkbuf:typ:out_mid_V:%.2f -->-1.07<!-- /fig --> typ, <!-- fig:bench:sim:ecl_clkbuf:wcs:out_mid_V:%.2f -->-1.09<!-- /fig --> wcs at the ecl_clkbuf output) | one follower step below D/DN |
| follower current | <!-- fig:bench:sim:ecl_clkbuf:typ:i_vee_mA:%.2f:0.5 -->0.94<!-- /fig --> mA typ, <!-- fig:bench:sim:ecl_clkbuf:wcs:i_vee_mA:%.2f:0.5 -->0.84<!-- /fig --> mA wcs per follower (clkbuf I(VEE) <!-- fig:bench:sim:ecl_clkbuf:typ:i_vee_mA:%.2f -->1.89<!-- /fig --> / <!-- fig:bench:sim:ecl_clkbuf:wcs:i_vee_mA:%.2f -->1.68<!-- /fig --> mA for two) | pull-down = diode-connected npn + rppd w = <!-- fig:rf-w -->1.2<!-- /fig --> um, l = <!-- fig:rf-l -->3.44<!-- /fig --> um (<!-- fig:r-rf -->~800<!-- /fig --> ohm) to VEE |
| buffer inputs (A/AN) | 0 / -<!-- fig:swing-in-v -->0.4<!-- /fig --> V at the 50 ohm terminations | 800 mVp-p differential, as in "10Gbps Demultiplexer using SiGe HBT" (section III, Table 2); rppd w = <!-- fig:rterm-w -->8<!-- /fig --> um (<!-- fig:term-ma -->8<!-- /fig --> mA at -<!-- fig:swing-in-v -->0.4<!-- /fig --> V) |
| current per latch | <!-- fig:bench:sim:ecl_dlatch_lo:typ:i_vee_mA:%.2f -->2.02<!-- /fig --> mA typ, <!-- fig:bench:sim:ecl_dlatch_lo:wcs:i_vee_mA:%.2f -->1.79<!-- /fig --> mA wcs | tail only |
| output swing across 2 x 50 ohm | **400 mVp-p differential nominal; bench window <!-- fig:swing50-lo -->340<!-- /fig -->..<!-- fig:swing50-hi -->460<!-- /fig -->** (schematic: ecl_outbuf <!-- fig:bench:sim:ecl_outbuf:typ:swing_diff_mVpp:%d -->428<!-- /fig --> typ / <!-- fig:bench:sim:ecl_outbuf:wcs:swing_diff_mVpp:%d -->391<!-- /fig --> wcs, DEMUX CH1/CH2 <!-- fig:bench:sim:ecl_demux12:typ:swing_diff_mVpp:%d -->428<!-- /fig --> / <!-- fig:bench:sim:ecl_demux12:wcs:swing_diff_mVpp:%d -->391<!-- /fig -->; RC-extracted ecl_outbuf <!-- fig:bench:sim-rc:ecl_outbuf:typ:swing_diff_mVpp:%d -->409<!-- /fig --> / <!-- fig:bench:sim-rc:ecl_outbuf:wcs:swing_diff_mVpp:%d -->375<!-- /fig -->, the corner table below) | ecl_outbuf: <!-- fig:recipe:ecl_outbuf:BENCH['current_mA']:%g -->8<!-- /fig --> mA into 50 ohm back-termination || 50 ohm load: 2 x <!-- fig:recipe:ecl_outbuf:BENCH['current_mA']:%g -->8<!-- /fig --> mA x 25 ohm; its RT sized for the wiring the RC extraction finds in series with it, so that the laid-out tail is <!-- fig:recipe:ecl_outbuf:BENCH['current_mA']:%g -->8<!-- /fig --> mA (the schematic's <!-- fig:bench:sim:ecl_outbuf:typ:i_vee_mA:%.1f -->8.6<!-- /fig -->) |
| VCE limit | **1.6 V, every npn, every instant** | see [docs/levels.md](docs/levels.md) |

Per corner, on the RC-extracted cells (`make sim-rc`; the corners are sim/levels.py's, VBIAS
from the RC-extracted ecl_biasref beyond typ/wcs; CI runs typ and slow on every cell and the
other corners on ecl_dlatch_lo, ecl_div2, ecl_outbuf, ecl_biasref and ecl_clkbuf):

<!-- corners:begin (generated by flow/corners_doc.py) -->
| corner | models, temperature, VEE | latch tail mA | latch swing mVp-p | latch CK/D->Q ps | outbuf tail mA | outbuf swing 2 x 50 ohm mVp-p | div2 max input GHz | VBIAS V |
|---|---|---|---|---|---|---|---|---|
| typ | hbt_typ / res_typ, 27 C, -2.700 V | 1.91 | 903 | 3.9 | 7.92 | 409 | 75 FAIL | -1.569 |
| wcs | hbt_wcs / res_wcs, 27 C, -2.700 V | 1.70 | 856 | 4.4 | 7.03 | 375 | 65 FAIL | -1.554 |
| fast | hbt_bcs / res_bcs, -40 C, -2.700 V | 2.11 | 939 | 3.2 | 8.68 | 433 | 100 | -1.526 |
| slow | hbt_wcs / res_wcs, 125 C, -2.700 V | 1.76 | 853 | 4.9 | 7.16 | 380 | 55 FAIL | -1.639 |
| fast_vl | hbt_bcs / res_bcs, -40 C, -2.565 V | 2.12 | 944 | 3.2 | 8.45 | 423 | 100 | -1.388 |
| fast_vh | hbt_bcs / res_bcs, -40 C, -2.835 V | 2.10 | 934 | 3.2 | 8.65 | 431 | 95 | -1.665 |
| slow_vl | hbt_wcs / res_wcs, 125 C, -2.565 V | 1.74 | 845 | 4.9 | 7.07 | 375 | 55 FAIL | -1.505 |
| slow_vh | hbt_wcs / res_wcs, 125 C, -2.835 V | 1.78 | 859 | 4.9 | 7.24 | 384 | 55 FAIL | -1.773 |
| typ_vl | hbt_typ / res_typ, 27 C, -2.565 V | 1.92 | 903 | 3.9 | 7.83 | 405 | 75 FAIL | -1.433 |
| typ_vh | hbt_typ / res_typ, 27 C, -2.835 V | 1.93 | 906 | 3.9 | 7.94 | 410 | 75 FAIL | -1.706 |
<!-- corners:end -->

## Drive strengths

The kit names its drives by a suffix (`sg13g2_buf_1`, `sg13g2_buf_2`). The library's scheme: a
cell name without a suffix is the cell's unit drive (drive 1); **`<cell>_2` is drive 2**: the
same circuit with every current doubled at the same levels, swing and VCE, so it drives twice
the load at the same speed and presents twice the input capacitance.

| what | drive 1 | drive 2 (`<cell>_2`) |
|---|---|---|
| npn13G2 | Nx (1; ecl_outbuf 4) | 2 x Nx: the same <!-- fig:recipe:ecl_outbuf:BENCH['current_mA']/NX:%g -->2<!-- /fig --> mA per emitter (ICmax 3.5 mA), the same VBE, fT and VCE |
| rppd resistors | w x l | 2w x l: half the value at twice the current, the same drop and the same current per um of width (Imax 1.2 mA/um, `rppdG2_ipspec`) |
| 50 ohm input terminations (ecl_databuf, ecl_clkbuf) | 50 ohm | 50 ohm: the line is the same |
| latch tail, follower | <!-- fig:recipe:ecl_biasref:BENCH['tail_mA']:%g -->2<!-- /fig --> mA, <!-- fig:bench:sim:ecl_clkbuf:typ:i_vee_mA:%.0f:0.5 -->1<!-- /fig --> mA | <!-- fig:recipe:ecl_biasref:2*BENCH['tail_mA']:%g -->4<!-- /fig --> mA, <!-- fig:bench:sim:ecl_clkbuf_2:typ:i_vee_mA:%.0f:0.5 -->2<!-- /fig --> mA |
| sub-cells | ecl_dlatch_lo, ecl_dlatch_hi | their drive 2 (ecl_msdff_2 = ecl_dlatch_lo_2 + ecl_dlatch_hi_2) |
| ecl_outbuf | <!-- fig:recipe:ecl_outbuf:BENCH['current_mA']:%g -->8<!-- /fig --> mA, 50 ohm back-terminations: one 50 ohm line per output, 400 mVp-p | <!-- fig:recipe:ecl_outbuf:2*BENCH['current_mA']:%g -->16<!-- /fig --> mA, 25 ohm back-terminations: two 50 ohm lines per output (or one 25 ohm line), the same 400 mVp-p |

Drives 2: ecl_dlatch_lo_2, ecl_dlatch_hi_2, ecl_msdff_2, ecl_tsdff_2, ecl_div2_2, ecl_databuf_2,
ecl_clkbuf_2, ecl_outbuf_2. Each is a recipe, not a copy: `cells/<cell>_2/recipe.py` sets
`BASE = "<cell>"` and `DRIVE = 2` (sim/cells.py), the base's schematic is drawn at that drive
(`sim/circuits.py` `nx_at_drive`, `at_drive`, applied by `sim/schgen.py` to every device;
sub-cells at the same drive), its Verilog model is the base's renamed by `sim/schgen.py`,
its bench and Liberty recipe are the base's (a driver's current and line load scaled by
`DRIVE`), and it is signed off like every cell: DRC, LVS, the abutment array, the extracted
benches (C only and RC, typ and slow in CI), Liberty at typ, fast and slow, the OpenROAD
block. Its figures beside drive 1's: the datasheets (`docs/cells/<cell>_2.md`),
`reports/rc_table.md` and the slices of `reports/demux_report.md`. No drive 2 of
ecl_spare_latch (it drives nothing: [docs/levels.md](docs/levels.md)), nor of the composed
cells (a DEMUX of drive-2 slices is another composition, not a drive).

## Slice template

One source of truth, `tech/template.json`, read by the generator
(`gen/src/slice_template.cpp`); the table is generated from it and a test fails if it drifts.

<!-- template:begin (generated by flow/template_doc.py) -->
| item | value |
|---|---|
| slice height | 44 Metal1 tracks of 0.42 um = 18.48 um: two npn13G2 rows between a GND band and a VEE band (docs/generator.md, "The two-row slice") |
| site | 0.48 um (Metal2 track pitch); cell widths are whole sites |
| GND rail | Metal1, top edge, 0.42 um inside each cell (rail 0.84 um when rows abut) |
| VEE rail | Metal1, bottom edge, same width; the substrate (ptap1) ties to it |
| tail bias | VBIAS: its own Metal1 track, number 5 from the bottom, 0.24 um wide, full width (abutment pin) |
| signal pins | Metal2, on the 0.48 um tracks, each at least 3 Metal3 tracks (1.26 um) long |
| wires | Metal1 0.24 um on 0.42 um tracks, Metal2 0.2 um |
| tap pitch | a ptap1 at most 60 sites (28.80 um) from any npn13G2 |
| resistor connections | one Metal2 column with a Via1 cut at each end per 2.0 um of a resistor's width, the columns one bar; an emitter onto its degeneration resistor shares the bar when the resistor stands under its npn; a termination's bar is its pin |
| npn connections | one Via1 column on each bar of an npn13G2 (collector up, base down, emitter up or down); an npn of 4 emitters or more: a column per emitter (at most 4) on its collector and emitter stubs, its tail's bar onto its degeneration as many cuts as the head and the emitter strip hold |
| power straps | composed cells: a TopMetal1 strap over each rail, a wide TopMetal2 strap over it (TopVia2 along its length), via stacks of 8 site columns down to it along the row |
<!-- template:end -->

Inside a slice, from the bottom: VEE rail; the VEE band (resistors standing on the rail,
ptap1; a tall pull-down beside the bottom npn row, its poly under the bias line); the lower
routing channel L (Metal1 tracks), the bias line running through it; the bottom npn13G2 row
(clock pairs, tails, pull-down diodes); the middle channel M; the top npn13G2 row (data and
hold pairs, followers), the rings of both rows merged at a pitch of TRANS half-width + ring
half-width + Act.b along a row and across the rows; the upper channel U; the GND band (loads
hanging from the rail); GND rail. Each device terminal leaves on a Metal2 stub (collector up,
base down, emitter up or down as its net needs) to a Metal1 track of its net; a net on
several channels crosses a row on a Metal2 feedthrough clear of that row's emitter strips; a
net on GND, VEE or VBIAS reached by routing drops from its track to its line. Activ and pSD
keep half their spacing from the cell's side edges, pSD and EXTBlock from its top and bottom
edges, so any two cells abut in any orientation. Why two rows and 44 tracks:
[docs/generator.md](docs/generator.md), "The two-row slice".

## What the extraction still misses

The post-layout netlists (C only by kpex, RC by `flow/rc_netlist.py`;
[docs/extraction.md](docs/extraction.md)), as far as they are known not to be exact:

- the metal and via resistance is the ITF's typical value at every corner and temperature
  (the kit gives no other ITF); no contact (Cont) resistance is extracted: what lies under
  Metal1 (npn contacts, the rppd heads, the ptap1) is the device model's (rppd `postsim=0`:
  its head resistance is counted once, by the model);
- a device terminal's own Metal1 is one node (an npn's collector or base bar, its emitter
  stripes; the emitter's Metal2 strip and the PCell's Via1 cuts under it are wire), and a MIM
  capacitor is kpex's plain capacitance;
- the capacitance split is by area nearest each node, not by field solution per segment;
- a coupling below <!-- fig:coupling-min-af -->10<!-- /fig --> aF is a capacitance to ground (its Miller part, at most that times the
  swing, is lost);
- a slice's rails are fed at its two side edges only, a composed cell's also at its straps'
  ends: no power grid above them, no package;
- the wiring of a block: a cell's benches see its own rails, pins and VBIAS line only (a
  large cell's VBIAS line is tens of ohms from its far tails: ecl_demux14's 111) (make rc, commit 122c35f).

## Design notes

- [docs/cells-and-status.md](docs/cells-and-status.md): where outputs go, the `make status` table, the abutment array, the composed cells (ecl_demux12, ecl_div4, ecl_demux14) and the companion cells (decap, antenna, fillers).
- [docs/extraction.md](docs/extraction.md): post-layout extraction with kpex, how rates are measured (eye centre), the DEMUX rates, wire resistance (RC netlists), the corners and what the extraction misses.
- [docs/liberty-sta.md](docs/liberty-sta.md): how differential cells become Liberty (one file per corner: typ, fast, slow), the LEF and netlist views in `lib/`, and the OpenSTA checks.
- [docs/block.md](docs/block.md): the OpenROAD block flow (`make block`) and how rows abut.
- [docs/signoff.md](docs/signoff.md): the checks that are shown to fail on damaged input (XOR against the kit, the damage suite, LVS of cells without devices, figures not yet met) and CI.
- [docs/generator.md](docs/generator.md): the C++ generator's parts, adding a cell, and the generator's honesty (UNSAT cores, re-checks, determinism, DRC/LVS verdicts).
- [docs/levels.md](docs/levels.md): why the VCE limit is 1.6 V, VCE per device group, the output driver (ecl_outbuf), the spare latch and the drives (`<cell>_2`).
- [docs/cells/README.md](docs/cells/README.md): the per-cell datasheets (generated by `make datasheets`).
