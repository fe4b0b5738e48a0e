# The generator

The generator (`gen/`, C++17, CMake): `rules.cpp` reads the kit's DRC rule values by rule
name (`M1_b`, `V1_c1`, `npnG2_d1` ...; `flow/rules.py` collects them from the kit's deck,
including the few the deck writes as literals), `footprint.cpp` reads the kit PCells'
footprints and terminals as measured by `flow/klayout/footprints.py` (nothing typed in),
`netlist.cpp` reads the cell's CDL, `slice.cpp` sorts devices into rows, `slice_model.cpp`
is the SMT model (one function per rule family), `slice_layout.cpp` draws the solution,
`check.cpp` re-measures it with Boost.Polygon, `gds_writer.cpp`/`view_writers.cpp`
write the views, and `cell_files.cpp` writes a cell's files only once its drawing passes
that check. `macro.cpp` reads a laid-out cell back from its LEF and `compose.cpp`
builds a row of them (the composed cells).

## Adding a cell

A cell is a folder `cells/<cell>/`; nothing outside it names the cell (the Makefile's lists,
the benches, the Liberty harness, the status table, the reports and the block's fillers all
read the recipes through `sim/cells.py`):

1. `recipe.py`: its pins, `LAYOUT` (`solved`, or `composed` for a row of laid-out cells that
   its schematic instantiates), its bench (`BENCH`: kind and parameters, `sim/bench_*.py`),
   its Liberty recipe (`LIBERTY`), the kit's CMOS cell of the same function (`KIT_CMOS`), and
   `schematic(s, cell)`, which draws it with the kit's symbols, the library's pin names and
   the circuit families of `sim/circuits.py` (the substrate on the kit's global `sub!`). A
   preset of another cell sets `BASE` and only what differs (ecl_fill8: its width, from its
   name; a latch with other loads: its `schematic`); its bench deck is the base's unless it
   has its own. A **drive** of a cell is such a preset: `cells/<cell>_2/recipe.py` holds
   `BASE = "<cell>"` and `DRIVE = 2` (and at most its `KIT_CMOS`); sim/schgen.py draws the
   base's schematic at that drive (every npn13G2 Nx x 2, every resistor twice as wide but a
   50 ohm line's termination, `sim/circuits.py` `nx_at_drive` / `at_drive`; every sub-cell its
   own drive 2, which must exist), the bench scales what depends on the current (a driver's
   stated current and its line load) by `DRIVE`, and the drive takes neither the base's
   `ROLE` nor its `RC_SAMPLE` ([README](../README.md), Drive strengths).
2. `python3 sim/schgen.py <cell>` writes `<cell>.sch` and `<cell>.sym` from the recipe (the
   LVS reference, committed; `tests/sim/t_schematics.sh` checks every committed one against
   its recipe, and every drive against its base: the same devices at N times the current);
   `<cell>.v` is its Verilog model (a drive's is written by schgen too: the base's, renamed)
   and `tb_<cell>.sp` its bench deck.
3. Optional: `targets.json` (its figures, read by `flow/figures.py`), `<cell>.sdc` (its
   clocks, when OpenSTA times it as a netlist of library cells), and its damage cases in
   `tests/cases/damage/<cell>.txt`.

The generator places it if its devices fit the template: npn13G2 (any Nx) in one of the two
npn rows with no terminal on VEE; resistors hanging from GND, standing on VEE, or floating in
the VEE band between two other nets (heads wide enough for two stubs); ptap1 tying the
substrate to VEE; dantenna in the VEE band (anode on the substrate, cathode on a signal net);
an n-well diode (dpantenna, anode on a signal net) under the ntap1 that ties its well to GND,
the two in one column in the GND band, their wells abutting, alone in their cell but for
substrate ties; one cap_cmim alone in its cell (top plate GND, bottom plate VEE). Otherwise it stops with one
line naming the device it has no place for (a resistor whose heads cannot keep clear of the
bias line wherever it stands is one). Hierarchical schematics are flattened; each instance's
npn13G2 stay together, in schematic order, in both rows. `tests/flow/t_new_cell.sh` adds a
throw-away cell (a folder holding only `tests/cases/new_cell/ecl_tmp_latch/recipe.py`) to a
copy of the sources and builds it through DRC and LVS.

## The two-row slice

One row of npn13G2 made a latch 93 sites wide (750 um2): seven npn at the rings' merged pitch
of 13 sites. Two rows put the four upper-level npn of a latch over its three lower-level ones.
From the bottom of a slice (`tech/template.json`: 44 tracks, the bias line on track 5) (make cells, commit 240ab1e):

| band | what is there |
|---|---|
| VEE rail | Metal1, half of it in each abutting cell |
| VEE band | resistors standing on the rail (a tail's RT), taps, antenna diodes, floating resistors; a tall one (a follower's pull-down, l = 3.44 um) beside the bottom row, its poly body under the bias line |
| L channel | Metal1 tracks between the VEE rail and the bottom row's base bars, either side of the bias line (the full-width VBIAS line, an abutment pin, on track 5) |
| bottom npn row | the series-gating lower level: clock pairs, tails, pull-down diodes |
| M channel | between the bottom row's collector bars and the top row's base bars, over the merged rings |
| top npn row | data and hold pairs, followers |
| U channel | between the top row's collector bars and the GND rail, between and above the loads' heads |
| GND band | resistors hanging from the rail (loads, terminations) |
| GND rail | as the VEE rail |

**Rows.** The bottom row takes an npn whose collector is another npn's emitter (a clock
pair, a diode-connected pull-down), whose base is on the bias net (a tail), or whose emitter
is degenerated to VEE (its emitter's one other terminal a resistor to VEE: ecl_biasref's
shunt and its diode); every other npn goes to the top row (`assign_rows` in
`gen/src/slice.cpp`). The rule reads the circuit, costs the solver nothing and gives every
latch four npn over three: ecl_dlatch_lo is <!-- fig:status:ecl_dlatch_lo:sites:%s -->54<!-- /fig --> sites (the top row's four npn at the rings'
pitch), ecl_div2 <!-- fig:status:ecl_div2:sites:%s -->106<!-- /fig --> (eight over six). Letting z3 choose the rows was not
needed: the rule's rows are as narrow as the top row's slot chain, which is the width's
lower bound. Each row is a chain of slots (as the single row was); the rows' heights are
solved (in 5 nm grid steps). A flattened cell keeps each instance's npn together in both
rows, instances in schematic order left to right (`npn.group.order`, `npn.group.columns`).

**Stubs and channels.** A top-row npn's collector rises to U, its base drops to M; a
bottom-row npn's collector rises to M, its base drops to L (or straight to the bias line);
an emitter goes to whichever of its two channels the rest of its net needs (free when the
net spans both). A multi-emitter npn's stubs may leave its bars and strip anywhere along its
width (z3 chooses the column: ecl_outbuf's 8 mA tail node between two Nx = 4 npn had run
from one's left end to the other's, 35 ohm, and its RC-extracted tail fell out of its window
at VEE -5 %; now 2 ohm). A top-row collector on GND rises straight to the rail, a bottom-row
base on the bias line drops straight to it; the other row reaches a line through its track.
A net on more than one channel crosses a row on a Metal2 feedthrough clear of that row's
emitter strips (a net on U and L also takes an M track). Metal2 verticals of different nets
never share a column within a zone (a channel and the halves of the rows beside it) (make sim-rc-sample, commit 68d29ed).

**The height, from rules.** The rows' vertical pitch is the horizontal one's rule: each ring
Act.b clear of the other row's TRANS, 6.22 um (the rings overlap and merge). Rings and pSD
of two npn either overlap or keep Act.b and pSD.b, along a row and across the rows (without
it ecl_div2's rows came 7.14 um apart, their implants 0.03 um apart: pSD.b; a row pitch of
14 sites, 0.02 um, is refused as well). The top row keeps its pSD pSD.b under the loads' pSD
(rppd l = 1.27 um hanging from GND, 2.49 um tall, edge_keep from the top edge): top row at
most H - 6.735 um. Under the bottom row either a unit RT stands (its pSD pSD.b under the
row's: bottom row at 5.515 um at least) or the RT stands beside the row and the row comes
lower, down to its base bars M1.b above the bias line and the L tracks its clocks need. The
bias line sits on the lowest track clear of a unit RT's head (M1.b): track 5. With the
bottom row at 5.515 um, H >= 5.515 + 6.22 + 6.735 = 18.47 um: 44 tracks (18.48 um), where
every cell keeps its width. At 43 tracks (18.06 um) the latches still fit in 54 sites, but
ecl_div2 widens from 106 to 135 sites (every probe below ran out of its budget, 40 CPU-s)
and ecl_outbuf from 51 to 70: 44 is the least height at which every cell keeps its width.
(An estimate of 43 tracks, made before the rule was read, left out the pSD.b between the loads' implant and the top
row's, 0.9 um of TRANS from the loads' poly being the smaller rule.) Now a latch is <!-- fig:status:ecl_dlatch_lo:sites:%s -->54<!-- /fig --> sites, <!-- fig:status:ecl_dlatch_lo:um2:%.0f -->479<!-- /fig --> um2, ecl_div2 <!-- fig:status:ecl_div2:sites:%s -->106<!-- /fig --> sites, <!-- fig:status:ecl_div2:um2:%.0f -->940<!-- /fig --> um2, ecl_outbuf <!-- fig:status:ecl_outbuf:sites:%s -->54<!-- /fig --> sites (make status) (make cells, commit 68d29ed).

**Band devices beside the rows.** A band device and an npn keep npnG2.d1 (GatPoly), npnG2.d2
(SalBlock), npnG2.e (Cont) from TRANS and pSD.b, Act.b between implants and actives, above
or below each other or beside each other (`band_clearance_rules`): a follower's pull-down (l
= 3.44 um) stands beside the bottom row, its poly under the bias line; only its Metal1 heads
keep M1.b from the line (checked when the slice is read) and M1.e from every track that
passes them (`obstacle_rules`: a segment over or under a head, or beside it). A band
device's stub runs to its L (U) track up or down from its head. A resistor whose head would
meet the bias line wherever it stands on the rail (ecl_biasref's RPT, l = 1.15 um, its upper
head across track 5) is raised until that head is above the line, its foot joined to the VEE
rail on Metal1, the head's width carried down to the rail (a Metal2 stub with a Via1 at each
end put 20 ohm in series with RPT's 730 and moved VBIAS of the RC-extracted reference by 24
mV, out of its window at wcs and slow); a floating resistor is raised the same way. A VEE
band head on the bias net drops straight onto the bias line: ecl_biasref's RO, whose end is
the reference's output, so that QV's 1.6 mA runs from there to QV's collector on the line
and its track, and no wiring sits between RO and the point where VBIAS is taken (through a
track it lowered the reference's RC-extracted tail to 1.80 mA typ; on the line every RC
corner of the reference passes again, VBIAS -1.568 V typ as before) (make sim-rc-sample, commit 09599be).

**Pins.** A signal pin needs at least 3 Metal3 crossings (1.26 um of Metal2). Where none of
its net's stubs is that long (terminals close to their tracks, as a bottom-row base over an
L track), the drawing carries one stub on past its track, away from its terminal, in its own
column and zone; a termination whose bar is the pin carries its bar.

**Where the solve time goes** (CPU seconds, `std::clock`, as `make cells` runs the
generator beside the rest of the build; `URCHIN_VERBOSE=1` prints every step): the width is the slot chains' bound for
every cell and its first model takes 0.04 s (a latch) to 1.5-2.5 s (ecl_div2, ecl_tsdff);
one site less is refuted by the chains at once. The rest is the wire-length descent, a fixed
budget of z3 resource units (200M, about 2-4 s): a descent over the whole model (30M), then
by neighbourhoods, each instance's columns free and the rest held (each row with its band
for a flat cell), then the routing alone with every column held, in rounds while one finds a
shorter wire. z3's older simplex arithmetic (`arith.solver` 2, set on this solver only)
finds the first model of ecl_tsdff in about 1.5 s instead of 11 s. Before: ecl_tsdff 14.8
CPU-s, ecl_div2 12.2. The slowest slice now: the list of figures, row solve-time
(`reports/figures.md`; a CPU time is the machine's, so no doc retypes it) (make status, commit 240ab1e).

**The descent's objective** weighs each net's Metal1 span by what its wire costs: its
capacitance per um is the same on every 0.24 um track of the 0.42 um grid, so the weight is
the resistance that charges it. Loaded collectors (charged through their load, 200 ohm) 6; a
latch's cross-coupled pair (each net the base of an npn whose collector is the other: the
regenerative loop) 8; switching emitters and bases (driven through 1/gm) 2; quiet nets (the
bias line, the rails) 1; a tail's own nets 8, for their resistance, which carries the whole
tail current: the degenerated emitter's adds to the degeneration and lowers the current, the
tail node's (the tail's collector) comes out of the tail's VCE headroom (make cells, commit 68d29ed).

## Connections sized by their current

A wire that carries a tail's or a termination's current is a resistor in series with the
circuit's own: the RC extraction showed 12 ohm between ecl_outbuf's 8 mA tail emitter and its
25 ohm degeneration, and 12 ohm before each 50 ohm input termination. `size_connections()`
in `gen/src/slice.cpp` makes a resistor's connection as wide as its current: the kit rates
rppd current by width (`rppdG2_ipspec`, 1.2 mA per um), and the connection gets one Metal2
column, with one Via1 cut at each end, per `resistor_width_per_column_um` of the resistor's
width (`tech/template.json`: 2 um, the library's unit resistor, a latch's RT and RL, which
keep their one column). The columns are one Metal2 bar from the head (its cuts in one row
across it) to the net's track; a head too short for them stops the generator with one line
naming the resistor. Then (make sim-rc-sample, commit 5f53da7):

- an npn emitter that is the net's only other terminal (a tail onto its degeneration
  resistor) leaves its emitter strip on the same columns (`StubSpec::with`, the model's
  `stub.with` constraint): one bar from the strip to the head, no track between them. The
  wiring scales with the current as the devices do: ecl_outbuf's tail (Nx = 4, RT w = 8 um)
  is four unit tails in its wiring too, so it mirrors ecl_biasref's unit tail as the latches do.
  The bar needs the resistor under its npn: a resistor too tall to stand under the bottom row
  (the DEMUX's 3.6 um follower pull-downs, l = 3.44 um) stands beside it, and the emitter's
  columns, as many, meet the resistor's on their track. A unit tail's RT (one column by its
  width) keeps its own track too: sharing its tail's column would hold the bottom row high
  enough for RT to stand under it, and ecl_div2 then needs more than 116 sites (its M channel
  too short) where it has 106. Its connection, and its emitter's, get
  `degeneration_columns` (2) columns instead: three Via1 junctions are in series with RT
  (9 ohm a cut, the kit's ITF), and with two cuts each ecl_div2's tail-to-RT resistance went
  from 20.4 to 11.0 ohm, its RC-extracted supply current from 3.52 to 3.71 mA (3.67 in the
  one-row cell, 4.05 C-only). A pull-down whose head holds one cut keeps one; (make sim-rc-sample, commit 09599be)
- a port net whose resistor gets more than one column (a 50 ohm termination, ecl_outbuf's
  back-termination) has that bar alone for its pin (LEF PIN, label); its other Metal2 is OBS:
  the line lands on the resistor, not on a wire before it.

A resistor between two signal nets (ecl_biasref's RS2 and RO) has both stubs rising side by
side over its body, so each widens away from the centre line; its ends are wires, never a pin.

A bar that is a pin stays within the router's single-cut width: the kit's tech LEF states
`MINIMUMCUT 2 WIDTH 1.4` for Metal2 (read into `build/rules.json` as `single_cut_width` by
`flow/rules.py`), OpenROAD lands one Via2 on a pin, and it left such landings on 4-column bars
as violations it could not repair. Such a bar gets at most 3 columns. A composed cell's LEF
(an abstract, reached through Via2 only) refuses a pin wider than that, in one line.

The bar's columns are held in their zone like any stub's (no other net's Metal2 in them).
In the library: ecl_outbuf's RT (8.7 um) gets 12 columns (below), its back-terminations
RL1/RL2 and the buffers' 50 ohm input terminations (8 um, pins) 3, the DEMUX's 3.6 um
divided-clock pull-downs and ecl_biasref's RS1, RS2 (2.5 um) and RO (4 um) 2; every other
resistor keeps one.

Two more rules for the npns of many emitters (`npn_columns_from_nx`, 4, in
`tech/template.json`), whose current is that many units:

- a tail of that many emitters onto its degeneration resistor meets it on a bar of as many
  cuts as the head and the emitter strip hold, not one per unit of width: the bar's cuts
  are the one junction in series with a degeneration of a quarter of the unit's or less
  (ecl_outbuf: 4 cuts, 2.25 ohm against its 25 ohm RT, lowered the tail by 9 %; 12 cuts
  now). The bar starts at the strip's left end; its right end stays free for the base's stub; (make sim-rc-sample, commit 9873eb6)
- its collector and emitter stubs get a column per emitter (at most `npn_columns_max`, 4),
  one Via1 cut in each at both ends: the collector's columns right of its via column, an
  emitter going up left of the collector's; the base, a hundredth of the current, keeps
  one. ecl_outbuf's tail node (its tail's collector to the diode's emitter, 8 mA through
  three junctions) went from 32 to 10.6 ohm, 0.26 V of its tail's VCE to 0.09, and the cell
  from 51 to 54 sites. Two emitters keep one column: a drive 2's extracted benches pass
  with it, and two-column stubs slowed ecl_tsdff_2's solve threefold (make sim-rc-sample, commit 9873eb6).

## Power straps of composed cells

A composed cell is hundreds of um of 0.42 um rail halves: fed at its two ends, its middle is
tens of ohms away. `gen/src/power.cpp` draws a TopMetal1 strap over each rail (TopMetal1
carries no signal; the block routes on Metal2-Metal5): TM1.a (1.64 um) wide, half TM1.b from
the cell's edges, over the rail bands only: straps of half the slice's height each (6.76 um)
covered the row's signal wiring and coupled it to the supplies (ecl_div4's C-only netlist lost
5 GHz, 85 -> 80 typ and 70 -> 65 wcs, below its floor). Via stacks join each strap to
its rail: `power_stack_sites` (8) columns of Via1, Via2, Via3 on 0.2 um Metal2/Metal3 pads
over the rail (half Mn.e from the edge, so that rows abut), Metal4 rising to a Via4 row in
the Metal5 landing under a TopVia1 row (TV1.c, TV1.d). A stack stands wherever its pads keep
Mn.b/Mn.e from every other shape of the cell (the slices' Metal2 from their LEF, the row's
Metal3 trunks and pads, Metal4 jogs), scanning from the left; after one, a free stretch
holds as many Metal4 tracks (Mn.e from either stack) as a stack blocks plus
`power_stack_shared_tracks` (2), so that two cells abutting above and below, at any offset,
leave at least two tracks free in common, where the block crosses the rail bands. With one
free track between stacks, stacks on 8 of every 11 sites, OpenROAD's detailed router could
not cross the row that ecl_demux14 fills and left shorts on the stacks' Metal4. The generator prints the stacks per rail, the widest stretch without one, and one
stack's resistance (kit ITF). The straps are the GND and VEE pins on TopMetal1 too (LEF PORT,
a label each); the stacks' Metal2..Metal5 are OBS, a wide one written larger by Mn.e - Mn.b
(a router keeps only Mn.b from an obstruction, [block.md](block.md)) (make sim-pex, commit 4ce47b4).

## The generator's honesty

- The width is minimised in sites; a width one site below the optimum is UNSAT and the
  generator prints the unsat core in one line, exits 3 and writes nothing:
  `ecl_dlatch_lo: UNSAT at 53 sites; unsat core (6): cell.left(pSD.b)[top slot 0] cell.right(pSD.b)[top slot 3] cell.width=53 npn.pitch(Act.b)[top slot 0,1] ...`
- Every solution is re-checked with Boost.Polygon (width, spacing between merged shapes,
  via enclosure and endcaps, Metal2 area) before any file is written (exit 4, nothing
  written). tests/gen/t_geometry_check_catches_fault.sh shows it: its C++ program
  (gen/tests/test_geometry_fault.cpp) damages a copy of a solved ecl_dlatch_lo, a Metal2
  wire one grid step inside Mn.b beside its first, and of a composed ecl_demux12, a Metal3
  wire inside M3.b, and the library's check-then-write call that urchin-gen makes refuses
  each, naming the rule, and writes nothing; the clean drawings pass and are written. The
  generator itself has no switch that damages a drawing.
- A composed cell's row solve is bounded in z3 resource units (`kRowRlimit`, compose.h:
  about 10x the most a composition of the library spends); one that reaches the bound
  fails with one line giving the limit (exit 1, nothing written), never reads as a row or
  as an unsat core.
- A width asked for (`--sites`, the tests' proofs one site below the optimum) is solved within
  `kFixedRlimit` z3 units (four times a width probe's); z3 giving no answer there is an error
  with the limit, never an UNSAT with a core.
- A fixed z3 seed, sorted iteration and wire-length descents bounded in z3 resource units
  (counted, not timed): the same source gives the same bytes (GDS, script, LEF). The "solved
  in" time in gen.txt is the solve's CPU seconds (the process's, `std::clock`), not the wall:
  a loaded build no longer inflates it.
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
