# The generator

The generator (`gen/`, C++17, CMake): `rules.cpp` reads the kit's DRC rule values by rule
name (`M1_b`, `V1_c1`, `npnG2_d1` ...; `flow/rules.py` collects them from the kit's deck,
including the few the deck writes as literals), `footprint.cpp` reads the kit PCells'
footprints and terminals as measured by `flow/klayout/footprints.py` (nothing typed in),
`netlist.cpp` reads the cell's CDL, `slice.cpp` sorts devices into rows, `slice_model.cpp`
is the SMT model (one function per rule family), `slice_layout.cpp` draws the solution,
`check.cpp` re-measures it with Boost.Polygon, and `gds_writer.cpp`/`view_writers.cpp`
write the views. `macro.cpp` reads a laid-out cell back from its LEF and `compose.cpp`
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
   has its own.
2. `python3 sim/schgen.py <cell>` writes `<cell>.sch` and `<cell>.sym` from the recipe (the
   LVS reference, committed; `tests/sim/t_schematics.sh` checks every committed one against
   its recipe); `<cell>.v` is its Verilog model and `tb_<cell>.sp` its bench deck.
3. Optional: `targets.json` (its figures, read by `flow/figures.py`), `<cell>.sdc` (its
   clocks, when OpenSTA times it as a netlist of library cells), and its damage cases in
   `tests/cases/damage/<cell>.txt`.

The generator places it if its devices fit the template: npn13G2 (any Nx) in the middle row
with no terminal on VEE; resistors hanging from GND, standing on VEE, or floating in the VEE
row between two other nets (heads wide enough for two stubs); ptap1 tying the substrate to
VEE; dantenna in the VEE row (anode on the substrate, cathode on a signal net); one cap_cmim
alone in its cell (top plate GND, bottom plate VEE). Otherwise it stops with one line naming
the device it has no place for. Hierarchical schematics are flattened; each instance's
npn13G2 stay together in the row, in schematic order. `tests/flow/t_new_cell.sh` adds a
throw-away cell (a folder holding only `tests/cases/new_cell/ecl_tmp_latch/recipe.py`) to a
copy of the sources and builds it through DRC and LVS.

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
