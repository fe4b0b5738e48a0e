# Sign-off that cannot be fooled

The rule: every check in `make test` is shown to fail on a damaged, garbled or just-past-its-limit
input and to pass on the original, and a check that cannot run fails. Where the library stands
(listed by reading every test file and the flows they call): the checks in
[Checks with a damaged input](#checks-with-a-damaged-input) have one; **76 checks do not yet**.
Each of those is a row `undamaged-<id>` of the list of figures not yet met (`reports/figures.md`,
from `tests/undamaged.json`, which says for each what damaged case is missing), printed by CI at
the end of every run; `make release` refuses while any is listed. Among them: every check of
`tests/block/t_block_flow.sh`, of `tests/gen/t_determinism.sh` and of `tests/sim/t_corners.sh`,
the format, pin-line and `$` checks of `tests/pex/t_drop_in.sh`, and OpenSTA's exit status,
endpoints, VIOLATED paths and CK->Q comparison in `tests/views/t_sta.sh` (its "no warning" check
has a damaged Liberty).

The checks described below are the ones the suite shows failing:

- **XOR against the kit** (`flow/klayout/kit_xor.py`, `tests/flow/t_kit_xor.sh`): every cell,
  flattened, against every cell of the kit's `sg13g2_stdcell` and `sg13g2_io` GDS (130 cells)
  in R0, MX, MY and R180, aligned by the bounding box of Activ + GatPoly + Metal1 (layers from
  the kit's `sg13g2.lyp`); it fails when all three XORs of any pair are empty. A pair whose
  bounding box or per-layer area differs cannot XOR to nothing in any orientation and is
  settled without the full XOR; every other pair gets it. Self-test: a renamed copy of
  `sg13g2_inv_1` and of an io cell, and a mirrored and moved copy, are flagged; a copy with
  one Metal1 box added or moved is not.
- **The damage suite** (`flow/damage_suite.py`, `tests/flow/t_damage_suite.sh`; table in
  `build/damage/damage.md`, printed at the end of every CI run): each (cell, class) is a make
  job of its own (`make damage-runs`, flow/damage.mk, a prerequisite of `make test`), so that CI
  runs them side by side with the build's long benches; the test writes the table from their
  results and fails on any class not caught, any original not clean or any result missing. On every laid-out cell,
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
  | h | in a copy of the reference netlist (`build/netlist/<cell>.cdl`), one device's W or L (the cell's first rppd w/l, npn13G2 we/le, cap_cmim w/l or dpantenna w/l; a child's placed once when the cell has none of its own) moved to the smallest value at the CDL's 6 significant digits past the tolerance the kit's LVS deck applies, read from the deck (the device class's `EqualDeviceParameters` and any `tolerance()` call): none for rppd, npn13G2 and cap_cmim, an exact compare but for KLayout's rounding (1.02e-6 relative), so one 6-digit step (QQ1 le 900e-9 -> 9.00001e-07); a relative 0.01 of the mean of A and P for dpantenna (ecl_antenna's l 0.78u -> 7.8784e-07, the first 6-digit l whose A = w*l is past it) | LVS alone (`device Q1 parameters differ (le 0.9 / 0.900001)`) |
  | i | two ports of different function (D/CK, A/Y, CK/Q, else GND/VEE) exchanged in the cell's `.subckt` line, seen through a parent that instantiates the cell by position: `<cell>_wrap`, the cell's GDS placed once with its pin texts copied up (`damage.py op=wrap`), against a reference placing X1 in the original order; the undamaged wrapper must pass LVS (the class's control). A composed cell also gets a child's `.subckt` line swapped in its own reference (ecl_div2's CK/Q) | LVS alone (`layout pin CK matched to schematic pin D`) |
  A damaged copy is checked with the kit deck's table that holds the rule concerned
  (`flow/drc.py GDS CELL DIR OUT.json metal1`: metal1 for M1.b, metaln for M2..M5, activ,
  via1, vian, topvia1, topmetal1): a subset of the sign-off deck reporting the rule means the
  full deck does, in a seventh of the time; a rule that only the maximal deck states (pSD.b,
  EXTB.b, Sal.b, MIM.b) takes the full deck. The table names the deck it ran
  (`DRC (tables metal1): M1.b`). Sign-off DRC (`make drc`, the array, the block) is always the full deck.
  `make drc` runs it once over every cell (`flow/drc_batch.py`): each cell's tree copied into
  one layout, each cell 2 x LU.a from the next (no cell borrows another's tap), and each
  marker given to the cell it was found in; the deck's start-up, about 14 s a run (make drc, commit 6422603), had been
  most of the time the library's DRC took run by run. `tests/flow/t_drc_catches_damage.sh`
  shows a damaged latch run with two clean cells gets the markers and they none.
  LVS of a lone cell pairs its pins by topology and name, so a swapped `.subckt` line passes
  there: `tests/flow/t_lvs_damage_classes.sh` shows it on ecl_dlatch_lo beside the steps of h and
  i (le and RRT's l one step past fail; a change below KLayout's rounding passes, the deck's
  tolerance being zero; ecl_antenna's diode l just inside its relative 0.01 passes and just past fails; the
  wrapper passes undamaged and fails with D/CK or GND/VEE swapped), and that the deck reader
  follows a deck given a tolerance and stops on one without the class. `flow/lvs.py` names a
  device KLayout pairs but whose parameters differ (KLayout's warning, a failure of the
  verdict). h is one LVS run a cell, i two (three on a composed cell); the table's run prints
  each class's seconds summed over the cells.
  A class that cannot apply says why in the table (a filler has no inputs, no inner node and
  no device to resize or whose ports it could order; ecl_tap's only device, ptap1, has no W or
  L; composed cells have no Liberty view of their own); a class that applies and is not caught,
  or any original that is not clean, fails the test. The suite also shows that its own
  verdict can fail (an undamaged copy is reported NOT CAUGHT).
- **LVS of cells without devices** (`flow/lvs.py`): KLayout compares no circuit there, so the
  wiring's own nets are extracted (`flow/klayout/wiring.py`, the kit's metal stack from
  `sg13g2.map`) and each schematic pin must label exactly one net, no net may carry two pin
  names, and no label may sit on no metal or name no pin. The schematic's devices are counted
  through its hierarchy (an instance of a subcircuit the netlist defines is not a device; its
  devices are, and an X line of one it does not define is a kit device), so a filler placed
  in a one-instance wrapper passes and a wrapper whose child holds one device fails
  (`tests/flow/t_lvs_fallback.sh`). A filler with its rails shorted (damage class g) and one
  with a pin text off its line fail.
- **Figures not yet met** (`tech/targets.json`, `flow/figures.py`, committed
  `reports/figures.md`): every speed, swing, energy, area and time target the library states,
  with the value the build measured and whether it is met; beside them a row for every cell,
  view, damage class and corner/extraction pair `docs/specification.md` promises (met once
  built and clean), every listed failing test case (`tests/misses.json`, recorded by
  `tests/lib.sh` `listed_miss` in every run), every check without a damaged case and every
  finding in a file the project does not write. A target with no measurement yet
  (an RC extraction not written, a cell not built) is not met. `make figures` regenerates
  the table, `make views` copies it to `reports/`, a test checks the committed copy (timing
  values aside, and their verdicts: a solve time measured under a parallel build's load is
  that machine's: ecl_tsdff's 8.7 s on 2 cores and 10.1 in an 8-job build (make status, commit 21febf8)), CI prints the rows not met at the end of every run, and `make release`
  refuses, naming them, while any row is not met.
- **Verdicts of their own run** (`sim/verdict.py`, `flow/verdict.mk`): every verdict file (a
  bench's `result.json` and the exit code make keeps beside it, each cell's `drc.json` and
  `lvs.json`, the DRC batch's, the block's `lef_check.json`, `pin_access.rpt`, `drc.json`,
  `lvs.json` and `block.json`, a damage run's result, a cell's `straps.json`) is removed before
  its run and written whole at its end. A make rule keeps it only when its check exits 0 or 1
  having written it (`$(call VERDICT,...)`); a crash, a stop or a tool that could not run leaves
  none and stops make. Every reader (the bench tables, `flow/figures.py`, the README's corner
  table, the datasheets, the DEMUX report, `flow/status.py`, the block's status, the damage
  table) holds a bench's result against its exit code, and a missing, garbled, foreign or
  inconsistent file reads FAIL with the reason. `tests/unit/t_verdict.py` feeds the reader each
  kind of bad file; `tests/harness/t_verdicts_own_run.sh` runs the rule on a kept, a crashed and
  a killed check, a bench through its real make rule with a planted crash over an earlier PASS,
  the DRC batch with a planted crash over earlier clean cells, and the block's last step through
  its real make rule on a copy with its router summary garbled (and its status on copies with
  the pin access report cut short, LVS's verdict missing and DRC's garbled).
- **Limits by count, never by seconds**: every ngspice transient stops at
  `levels.SPICE_POINTS_PER_TSTEP` time points per print step plus `SPICE_POINTS_FLOOR` (ngspice's
  own `stop after`), and a bench that reaches it fails with that reason
  (`tests/sim/t_step_limit.py`); an operating point or an AC sweep is bounded by ngspice's
  iteration limits and its points. The generator's solves are bounded by z3 resource units
  (slices: `gen/src/slice_model.cpp`; composed cells: `gen/src/compose.cpp`), and a solve that
  reaches its limit fails with that reason ([generator.md](generator.md)).
- **VCE monitor**: a netlist in which the bench reads no npn13G2 fails the VCE check, naming the
  cell and the netlist (`tests/unit/t_vce_no_npn.py`), rather than passing having checked nothing.
- **Planted bugs** live in copies only: a patch in `tests/cases/harness/` (its first lines say it
  is a deliberate test bug) that a test applies to a copy of `sim/` or `flow/`, or a C++ test that
  damages a copy of a drawing (`gen/tests/`); the product has no fault switch.
- **Tests** (`tests/run.sh`, the README's `make test` after the build) run side by side, as
  many at a time as there are cores, the longest first, each into its own log; the
  verdicts print in a fixed order. Every log, exit code and work folder is keyed by the test's
  path (`build/tests/log/<folder>/<test>.log`, `build/tests/work/<folder>/<test>/`), so two
  tests of one name never share one; a test stopped by a signal fails, and a run that finds no
  test fails (`tests/harness/t_run_keys.sh`). `tests/lib.sh` stops a test at its first failed
  step (`set -e`, `pipefail`) and fails when the cell list comes out empty; `need_list` fails a
  loop over an empty list (`tests/harness/t_lib_stops.sh`).
- **CI** (`.ci/run`) uses every core it is given (`CI_CORES=2` pins it to two), prints the wall time of each stage
  (install; build: one make of the library, the schematic benches, the RC benches and the
  block, so that its jobs fill the cores to the end; test) and writes `build/ci_time.json`; a full
  passing run on 2 cores is copied to `reports/ci_time.json`, the figure the 60-minute target
  reads. Each test script's wall time is printed beside its verdict.

## Electromigration

`make em` (flow/em.mk; part of CI's build and of `make test`) holds every wire, via and contact of
every laid-out cell to the kit's DC current limits (docs/specification.md, Electromigration):

1. `flow/em_limits.py` reads the limits from the kit's own SG13G2 Process Specification (section
   2.15 "Maximum Current Densities", 11 years at 105 C; pdftotext) and the npn's ICmax (section
   3.1) and the rppd PCell's Imax per um (its technology file) into build/em_limits.json; a row
   it cannot read stops it.
2. `sim/em_currents.py` runs each cell's RC-extracted netlist at typ and slow through every
   input and stored state (a de Bruijn sequence over its input vectors, each held HOLD_PS:
   docs/specification.md, Electromigration) with a probe source on every device terminal, and keeps every terminal's current at the
   end of every hold, once settled.
3. `flow/em_ports.py` places each device's current where it enters the wiring, from kpex's
   layout database (the RC netlist's device ids): over the device's contacts on that net and an
   npn's emitter windows, by area. A contact bar counts as its area over one drawn contact's
   (Cnt_a squared). It also writes the devices' own ratings (npn Ic against ICmax x Nx, rppd
   current against Imax x w).
4. `flow/em_check.py` takes the cell's metal stack from its GDS, tiles every polygon (the
   lines of its vertices, the cuts on it, the injection boxes and the kit devices' own metal;
   tiles of at most 0.5 um), joins the tiles by sheet resistance and each cut by its resistance
   (the kit's ITF), feeds each rail at both side edges of the cell and a strap at its ends (its
   own current only), any other pin at its text, and solves every net in every state. A wire
   is judged by its cross-sections (each grid line across a polygon: the magnitudes of the
   currents crossing it, against the kit's limit for that width), a via array by its worst cut.
   The kit PCells' own metal and cuts are listed apart. The cell's ratio is the worst over its
   own wiring, rails and straps and its devices' ratings; build/em/<cell>/em.md lists them worst
   first, build/em/em.md every cell, and each cell's datasheet and its row `em-<cell>` of the
   list show it.

What it does not see: the current a row's rails carry for the cells beside it (a block's power
grid: the block's), AC currents (the DC state that loads an element most is judged; a switching
pair's average is lower), and temperatures above the 105 C the kit states its limits at (the
slow corner's currents at 125 C are held to them as stated: the kit gives no derating).

## Checks with a damaged input

Each check below has a case in the suite that feeds it a damaged, garbled or just-past-its-limit
input and asserts that it fails (the file named, or the damage suite's table).

| test | checks shown failing on a damaged input |
|---|---|
| `tests/block/t_lef_check_catches_damage.sh` | the LEF check: pin off its metal, pin on another net's metal, an OBS dropped, too few access points |
| `tests/block/t_lef_check_net_names.sh` | the LEF check reads every net a pin's name sits on: a second GND label on an internal node of ecl_dlatch_lo, and ecl_div4's Metal1 GND label moved onto a slice's internal node (the rail keeps its TopMetal1 label), each fail naming GND on two nets |
| `tests/flow/t_lvs_fallback.sh` | LVS of a layout without devices: a filler in a one-instance wrapper passes; the wrapper with one device in its child's subcircuit, or instantiating a subcircuit the netlist does not define, fails; the device count through the hierarchy |
| `tests/demux14/t_demux14_damage.sh` | ecl_demux14's LVS (channels swapped, divided clock cut); its PRBS7 check (channels swapped) |
| `tests/em/t_em_hand.py` | the electromigration check on layouts whose currents follow in closed form from their geometry: a wire at exactly its limit (thin and wide rows of Metal1 and Metal2) passes, with a thousandth or two parts in a hundred thousand more current fails (the ratio rounded up), and on a wide row one grid step narrower fails; two and four symmetric Via1 cuts at exactly the per-cut limit each pass, a thousandth more current or one cut fewer fails; a device at exactly its rating passes and just past it fails; a PCell contact over its limit is listed apart; a resistor head's two cuts carry half each; a rail fed at both edges splits (L - a) / L and a / L, the larger judged, on either side of its middle; a strapped rail piece passes and fails with one via level of its stack removed; one layer over among layers within fails naming it; two states in both orders; a missing or garbled GDS, ports or limits file stops it |
| `tests/sim/t_em_currents.py` | the terminal currents: KCL on the VEE net in every state; every pair transistor of a latch and of both latches of a divider on and off (its stored and toggle states reached); a cut device line, a netlist cut short, a missing file, no `.subckt`, an unknown corner, a corner without its bias netlist: each stops it; same inputs, same bytes |
| `tests/em/t_em_limits.py` | the kit's limits: a row removed, a number garbled, the heading's temperature, the section's end or the ICmax row removed, a width range that does not meet its wide row: each stops it |
| `tests/em/t_em_cells.py` | every cell's result, row and datasheet; an rppd head's contacts counted in the GDS; a rail's feeds against its devices' draw; one cut removed from ecl_outbuf's worst array, one via level from ecl_div4's power stack: each raises what it carries; a device rating's largest state first and last; em_ports on a device missing from the currents and a cut currents file; a result missing, cut short or without its ratio: not checked in the table, not measured in the list; the row met at 1.0 and not at 1.0001 |
| `tests/flow/t_cell_names.py` | no file outside `cells/` names a cell more than three times |
| `tests/flow/t_cells_drc_lvs_clean.sh` | the status table's DRC and LVS verdicts (one DRC error, a failed LVS) |
| `tests/flow/t_damage_suite.sh` | classes a1, a2 (DRC), b, c, d, g, h, i (LVS), e (LEF check), f (Liberty re-simulation) on every cell; a missing result fails the table; an undamaged copy reads NOT CAUGHT; device-less LVS with a pin text off its line |
| `tests/flow/t_lvs_damage_classes.sh` | LVS of ecl_dlatch_lo with QQ1's le and RRT's l one 6-digit step past the deck's tolerance (zero), of ecl_antenna with its diode's l just past the deck's relative 0.01 on A (just inside passes); a one-instance wrapper with D/CK or GND/VEE swapped in the latch's `.subckt` line (the undamaged wrapper passes; the lone cell, which LVS alone cannot judge, passes: stated); the deck reader on a deck given a relative tolerance of 0.05 on le and on one without the class |
| `tests/flow/t_drc_catches_damage.sh` | the kit DRC on a Metal1 sliver; the batch gives the markers to the damaged cell only |
| `tests/flow/t_figures.sh` | the committed table against a changed one; no build: every row not met; an unreachable target not met; `show` of an unknown section; a specification stating a target otherwise or missing a row, a row citing no section of it; a signoff.md miscounting these rows |
| `tests/flow/t_kit_xor.sh` | renamed, mirrored and moved kit cells are flagged; one box added or moved is not |
| `tests/flow/t_lef_pins.py` | a signal pin moved off its track |
| `tests/flow/t_lvs_catches_swapped_d_ck.sh`, `t_lvs_substrate_exception.sh` | D/CK swapped; the substrate pin exception without `.GLOBAL sub!` (the failure names the substrate) |
| `tests/flow/t_new_cell.sh` | a broken recipe stops make with its own words |
| `tests/flow/t_doc_figures.sh` | the figures of README.md and docs/*.md against their runs: a copy with one figure changed, a build missing the bench a figure reads, a garbled result and a garbled status row, an unmarked figure planted in a copy, run tags naming a commit or a make target that does not exist, an unknown figure key |
| `tests/flow/t_readme_corners.sh`, `t_readme_template.sh` | the README's generated tables against changed copies (the template's failure says why) |
| `tests/gen/t_bad_input.sh`, `t_companions.sh`, `t_unsat_below_optimum.sh` | bad inputs refused with one line; one site below the optimum is UNSAT, naming the rule |
| `tests/gen/t_ctest.sh` | the Boost.Polygon check and the netlist reader (their C++ cases) |
| `tests/gen/t_geometry_check_catches_fault.sh` | a Metal2 fault in a copy of a slice's drawing, a Metal3 fault in a composed cell's: refused, rule named, nothing written; a composed row's and a fixed width's solve starved of z3 units fail with their limits |
| `tests/harness/t_run_keys.sh`, `t_lib_stops.sh`, `t_verdicts_own_run.sh` | the test runner, the tests' shared set-up, every verdict file's own run (above); two tests of one name side by side in one shared work folder (one fails) |
| `tests/harness/t_listed_miss.sh` | a listed miss that passes, one not listed and one listed for another test each stop their test; an unrecorded listed miss is still a row not met |
| `tests/flow/t_release.sh` | one unmet row of each kind planted in a copy (a figure past its target, a cell, view, corner and damage class promised and not built, a listed miss, a check without a damaged case, a finding): `make release` refuses naming each, CI's last command prints each |
| `tests/unit/t_spec_values.py` | each table of the specification changed in a copy (the STA clock's period and waveform, a derate, a generated clock's source, ratio, edges or name, the netlist or corner list of a bench set; a level, one bound of a window, a dropped row, the tail window, a corner's models, temperature, VEE or runs, the ITF, the Liberty's grid, thresholds and limit, the STA constraints, a cell, a view, a damage class); a kit with another ITF; a Liberty with another threshold; no page, no section, a garbled row |
| `tests/flow/t_reference.sh` | a reference folder with a stale file; a citation by file name and one without the document's title, planted in copies |
| `tests/unit/t_limits_sim.py`, `t_limits_flow.py`, `t_limits_xor.py` (`tests/limits.py`, `tests/cases/limits/*.patch`) | every gate's limit just inside and just past it, on each side, by the gate's own code on synthetic records: VCE, the swing window, the tail-current window and start-up match, the Liberty re-simulation tolerance, the divider's and the DEMUX clock's lock, the eye height, OpenSTA against ngspice, pin access (both readers), the XOR against the kit, the list's `<=`, `>=` and within rows (area, solve time, CI time and its cores); each test fails on a copy with that gate's comparison reversed |
| `tests/unit/t_extremes_sim.py`, `t_extremes_liberty.py`, `t_extremes_flow.py` (`tests/limits.py`, `tests/cases/extremes/*.patch`) | every worst, least or greatest value a bench, the Liberty writer or a report judges or writes, by its own code on unequal synthetic inputs with the extreme first and last, and the item holding it: the worst VCE and its npn (per run and kept per tag), the top rate on a grid, the DEMUX channels' swing and least eye at the top rate, the eye height, width and the divided clock's spread, the model's start phase with the fewest mismatches, the divider's worst period error and swing, antenna, filler, decap and buffer extremes, the VBIAS spread and range, default_max_transition, the nearest crossings of a transition and the latest input edge of a Liberty arc, a pin's capacitance over its input states, a setup or hold point over the clock histories (and the table written from them), the outputs' worst transition against max_transition (with the swing and VCE terms at their limits), the slowest solve, the worst net resistance (rc_netlist, report_rc), the plotted least eye and top rate, the datasheet's lowest channel, rise/fall times, the largest DEMUX and a doc figure's largest; each test fails on a copy with that min and max exchanged |
| `tests/unit/t_one_bad_rc.py`, `t_one_bad_liberty.py`, `t_one_bad_liberty_views.py`, `t_one_bad_sta.py`, `t_one_bad_status.py`, `t_one_bad_block.py`, `t_one_bad_demux.py`, `t_one_bad_damage.py` | one bad item among good ones, just past the limit on each side and for each term of the verdict, named by the check: a corner's swing low or high or its VCE among the RC benches (the RC table, the list's rows), one cell off grid, temperature, VEE, VBIAS, its VBIAS source or its netlist (C-only among RC-extracted) at one Liberty corner, one Liberty view missing a cell at one corner, one endpoint without a path or one path violated in one corner's OpenSTA report, one cell not clean in the status table, one power net failing in the block, one channel of the 1:4 DEMUX with a wrong bit, word position, eye or swing, one damage result not caught, in error, missing or garbled; one listed miss (tests/misses.json): an endpoint timed by the wrong clock |
| `tests/flow/t_garbled_inputs.sh`, `tests/unit/t_garbled_readers.py`, `t_garbled_sim_readers.py` | `flow/drc.py`, `drc_batch.py`, `lvs.py`, `klayout/kit_xor.py`, the LEF check, `rc_check.py`, `figures.py`, the bench, DRC and LVS verdict readers, the Liberty readers and writer and the wave reader, each on a missing, empty, cut-short and garbled input (and a missing section where it reads sections): exit 2 with one line, no verdict left |
| `tests/pex/t_damaged_layout.sh` | tail cut (LVS, extraction), D/CK swapped (LVS, bench), D/DN swapped (bench) |
| `tests/pex/t_drop_in.sh`, `t_emitter_connected.sh`, `t_pex_canonical.py` | missing kpex or kit; each emitter cut in turn; renumbered nets give the same bytes, a changed capacitance does not |
| `tests/rc/t_rc_bad_input.sh`, `t_rc_every_net.sh`, `t_rc_narrowed_wire.sh`, `t_rc_ports.py`, `t_rc_reduce.py` | bad inputs; one net's resistors deleted, a C-only netlist; one track narrowed; a port grown by a track; a resistor doubled, couplings dropped |
| `tests/rc/t_rc_straps.sh` | the straps cut (the figure's own damaged copy) |
| `tests/sim/t_bad_input.sh`, `t_corners.sh` (bad input), `t_step_limit.py` | bad inputs, a wrong kit (`nokit`), an extraction the netlist's header does not state; a transient at exactly its step limit fails, one point under it passes |
| `tests/sim/t_damage_netlist.py`, `t_damage_schematic.sh` | each bench check named in `tests/cases/damage/` on its damaged netlist; D/CK swapped and the tail cut in a schematic |
| `tests/sim/t_eye.py` | lock with a skipped edge or a wander; decoding an inverted or mis-strided channel |
| `tests/sim/t_netlist_cdl.sh` | `.GLOBAL sub!`, a local SUB, npn and rppd and ptap1 lines |
| `tests/sim/t_schematics.sh` | a changed load resistor changes the schematics; drives with their bases' emitters |
| `tests/unit/t_verdict.py`, `t_vce_no_npn.py`, `t_bench_readers.py`, `t_extremes_verdicts.py` | every kind of bad verdict file; no npn read, VCE just over the limit; a crashed bench in the C-only and RC tables (a failed check only listed); the straps figure 3.99x and 4.00x, its least rail in either order; the fewest access points in either order, a report cut short |
| `tests/views/t_datasheets.sh`, `t_lib_views.sh`, `t_liberty.sh`, `t_reports.sh`, `t_sta.sh` | a changed datasheet, report and Liberty; power pins without the define; the latch's LVS against the library CDL; a halved CK->Q table; a drive with its base's tables; a Liberty with a brace missing |
| `tests/views/t_liberty_verify.sh` (`sim/lib_verify.py`) | every Liberty entry type of every timed cell at every corner against an independent re-simulation on the RC netlists; eleven planted copies (a delay doubled, cell_rise and cell_fall swapped, a wrong edge, a flipped sense, setup written as the better history's, hold's rise and fall swapped, hold halved, a pin's least-state capacitance, leakage doubled, max_capacitance doubled and halved, max_transition halved) fail it; a cut file, a missing cell, group or netlist stop it |

## Checks without a damaged input yet

The rows `undamaged-*` of `reports/figures.md`, one per check, from `tests/undamaged.json`
(the block flow's checks, the determinism comparisons, the corner decks, the
drop-in format, the STA checks, the damage table's verdicts, the reduction's counts, several
view comparisons, and the make gates no test feeds a failing input).
