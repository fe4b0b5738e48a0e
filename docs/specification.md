# Specification

What the library promises, each figure with its reason. Every row of the list of figures not
yet met (`reports/figures.md`, from `tech/targets.json`, `cells/*/targets.json` and the tables
of this page) cites one section of this page as its source, and `flow/figures.py` holds each
row against the table of that section: a row whose id or target this page does not state is
refused (tests/flow/t_figures.sh shows it on a changed copy). The limits and levels the
benches, the Liberty and the flows use (in sim/levels.py, sim/liberty.py, the corner lists of
the Makefiles, the bias cell's recipe, flow/sta/demux.tcl, and the kit's ITF folder) are the
values of the tables below: flow/spec.py reads each from the code and tests/unit/t_spec_values.py
fails when one differs from its table. Bench settings that are no limit (time steps, bit
counts, rate grids) stay in sim/levels.py with their reasons. The cells, views, corners and damage classes this page promises are
rows of the list too, met only when built and clean; so is every listed failing test case
(tests/misses.json), every check without a damaged case (tests/undamaged.json) and every
finding in a file the project does not write.

## Supply and levels

One negative supply, GND = 0 V on top. Each row: the constant of `sim/levels.py` that holds
the value (read by every bench), the value, and why.

| constant | value | why |
|---|---|---|
| VEE | -2.7 V | the series-gated latch stacks the data pair at the collector level, the clock pair one VBE lower and the degenerated tail under it: 2.7 V holds that stack with the tail out of saturation (the tail's least VCE in the latch bench: README, Supply and levels) |
| VBIAS | -1.57 V | the ideal tail base bias of the typ and wcs benches: VEE + 1.13 V, the level ecl_biasref gives at typ (one VBE plus RT's 0.2 V drop above VEE) |
| VBIAS_TOL | 0.05 V | a Liberty corner states one VBIAS: the bias reference's output as each cell loads it must agree over the cells within 50 mV, or that one figure misstates a cell |
| SWING_IN | 0.40 V | per side, 800 mVp-p differential at the 50 ohm inputs: the input swing of "10Gbps Demultiplexer using SiGe HBT" (section III, Table 2) |
| D_CM | -0.20 V | D/DN at the CML collector level (0 / -0.4 V): a latch's Q/QN drive the next latch's D/DN directly, with no follower |
| CK_CM | -1.08 V | CK/CKN one VBE below D/DN (the ecl_clkbuf follower's output), the level of the series-gated clock pair |
| IN_CM | -0.20 V | the buffers' inputs, 0 / -0.4 V at their 50 ohm terminations |
| TERM_TOL | 0.04 V | the input swing with the 50 ohm source and termination may differ from the driven swing by this (a 10 % divider error) |
| LEVEL_TOL | 0.10 V | a buffer's output mid level within this of the level the slices expect: a quarter of the 0.4 V swing per side |
| MIN_INTERNAL_SWING | 0.30 V | differential p-p a divider's outputs must keep to count as locked: below it the next latch no longer switches fully |
| SWING_50_MV | 340..460 mVp-p | differential across 2 x 50 ohm: the 400 mVp-p of "10Gbps Demultiplexer using SiGe HBT" (section III, Table 2) within +-15 %, the tail current's window |
| LINE_OHM | 50 ohm | the line an output driver drives from each output; drive N drives N of them in parallel |
| VCE_LIMIT | 1.60 V | every npn13G2, every instant of every transient: the highest VCE the kit states (BVceo target, the model's vce_max; docs/levels.md) |
| EYE_MIN_MV | 40.0 mV | the least eye height a rate passes with, at the 50 ohm loads: 10 % of the stated 400 mVp-p |

## Tail current

Every tail is an npn13G2 with its base on VBIAS and RT to VEE; the bias reference holds the
current, and its replica tail is the library's measure of it (cells/ecl_biasref/recipe.py,
`BENCH` tail_mA and tol, checked at every corner by its bench).

| constant | value | why |
|---|---|---|
| tail_mA | 2.0 mA | a latch's tail: 2 mA x 200 ohm gives the 0.40 V swing per side at 1 mA per um of rppd width (within its Imax of 1.2 mA/um) |
| tol | 0.15 | the window +-15 % at every corner (VEE +-5 %, -40..125 C): ecl_outbuf's tail is four of these, so the output swing's window (SWING_50_MV) is the same +-15 % |

## Corners and extraction

The corners are the kit's model sections (cornerHBT.lib, cornerRES.lib, cornerCAP.lib), a
temperature and VEE as a factor of its nominal value (`sim/levels.py` CORNERS), and the corner
whose rate floors apply. Each row also says on which netlists the corner runs: the schematic
(`make sim`, SIM_CORNERS), the C-only extraction (`make sim-pex`, SIM_CORNERS), the RC
extraction (`make sim-rc`, RC_CORNERS; CI runs RC_CI_CORNERS on every cell and the others on
the sample cells RC_SAMPLE_CELLS) and the Liberty (`sim/liberty.py` LIB_CORNERS).

| corner | models (HBT / RES / CAP) | temperature | VEE | rate floors | schematic | C only | RC | Liberty |
|---|---|---|---|---|---|---|---|---|
| typ | hbt_typ / res_typ / cap_typ | 27 C | 1.00 x VEE | typ | yes | yes | every cell in CI | yes |
| wcs | hbt_wcs / res_wcs / cap_wcs | 27 C | 1.00 x VEE | wcs | yes | yes | sample in CI | - |
| fast | hbt_bcs / res_bcs / cap_bcs | -40 C | 1.00 x VEE | typ | - | - | sample in CI | yes |
| slow | hbt_wcs / res_wcs / cap_wcs | 125 C | 1.00 x VEE | wcs | - | - | every cell in CI | yes |
| fast_vl | hbt_bcs / res_bcs / cap_bcs | -40 C | 0.95 x VEE | typ | - | - | sample in CI | - |
| fast_vh | hbt_bcs / res_bcs / cap_bcs | -40 C | 1.05 x VEE | typ | - | - | sample in CI | - |
| slow_vl | hbt_wcs / res_wcs / cap_wcs | 125 C | 0.95 x VEE | wcs | - | - | sample in CI | - |
| slow_vh | hbt_wcs / res_wcs / cap_wcs | 125 C | 1.05 x VEE | wcs | - | - | sample in CI | - |
| typ_vl | hbt_typ / res_typ / cap_typ | 27 C | 0.95 x VEE | typ | - | - | sample in CI | - |
| typ_vh | hbt_typ / res_typ / cap_typ | 27 C | 1.05 x VEE | typ | - | - | sample in CI | - |

Why these: typ and wcs are the kit's model corners at room temperature, where the figures of
"10Gbps Demultiplexer using SiGe HBT" (section III, Table 2) are compared; fast (cold, bcs) and slow (hot, wcs) bound delay and rate; the
VEE +-5 % corners bound headroom (cold, the magnitude of VEE low: the tail nearest
saturation) and VCE (hot, the magnitude of VEE high). The library promises every cell at every corner on its RC-extracted netlist: a
corner not run on every cell is a row of the list (`corner-<corner>-rc`).

The extraction each corner uses:

| extraction | item | value | why |
|---|---|---|---|
| ITF | the kit's parasitic technology files | sg13g2_typ.itf | the kit ships a typical ITF only (`$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf`): every corner's extraction has the typical wire and via capacitance and resistance, and only the device models move with the corner |
| C only | kpex (klayout-pex), capacitance of every net | typical ITF, every corner | the netlists of `make sim-pex` |
| RC | flow/rc_netlist.py, the wire and via resistance on the C-only netlist | typical ITF, every corner | the netlists of `make sim-rc`, of the Liberty, and of the rate and current figures marked RC-extracted |

The netlist each bench set and the Liberty read, at which corners (the make rule in its file):

| set | file | netlist | extraction | corners | why |
|---|---|---|---|---|---|
| schematic benches | sim/sim.mk | .spice | schematic | SIM_CORNERS | the circuit alone, the reference the extractions are compared with |
| C-only benches | flow/pex.mk | .pex.spice | c | SIM_CORNERS | the layout's capacitance; the rates the datasheets and the DEMUX report give |
| RC benches | flow/rc.mk | .rc.spice | rc | RC_CORNERS | the layout's capacitance and resistance at every corner |
| Liberty | sim/liberty.mk | .rc.spice | rc | LIB_CORNERS | a block is timed with the wiring's resistance counted: the RC benches show the latches and flip-flops slower on the RC netlists than on the C-only ones (reports/rc_table.md) |

## Liberty and STA

Each row: the constant of `sim/liberty.py` (or the Liberty header, or `flow/sta/demux.tcl`)
that holds the value, the value, and why.

| constant | value | why |
|---|---|---|
| LIB_CORNERS | typ, fast, slow | the kit's own Liberty corners: typical, and the two that bound a block's setup (slow) and hold (fast) |
| SLEWS_PS | 4.0, 6.0, 10.0, 16.0, 25.0 ps | input transition, 20..80 % of the differential swing: from a slice driving a slice (4 ps) to a long block wire (25 ps) |
| LOADS_FF | 2.0, 4.0, 10.0, 18.0, 30.0 fF | per output leg, to GND: one slice input (2 fF) to a fan-out of several slices and their wires |
| PERIOD | 100 ps | the clocked benches run at 10 GHz, the rate of "10Gbps Demultiplexer using SiGe HBT" (section III), at every Liberty corner |
| CONSTRAINT_SLEWS_PS | 4.0, 10.0, 25.0 ps | setup and hold tables over the data pin's transition (variable_1, as the kit's CONSTRAINT templates) and the clock's (variable_2): the least, middle and largest slews of the delay tables |
| CK_TOP_PS | 25 ps | the running-clock history of setup and hold: 40 GHz, the divided clock of a 1:2 DEMUX at the 80 Gb/s of its C-only floor (Speed, demux14-typ); a clock whose transition does not fit two edges in 25 ps runs at the fastest period that does (2.2 full ramps) |
| setup/hold histories | long, running | each table point is the worst (largest) of two clock histories: long, the sampling latch open from the operating point on, D old since then (the npns' self-heating settles over hundreds of picoseconds and a flip-flop's hold moves with it, as a one-off probe saw (docs/liberty-sta.md): the DC state is the longest history); running, from the same operating point (the sampling latch's state the old D's, never the solver's pick of a closed latch's), the clock at CK_TOP_PS for two periods before the sampling edge |
| RES_PS | 0.25 ps | setup and hold are bisected to this width; the value written is the least offset found to capture, so the error is on the safe side |
| capacitance | worst state | each input pin's own small-signal capacitance (AC at 1 GHz on that pin alone), the largest over every DC state of the cell's input pairs: a pin of a CML pair loads its driver most in one state, and a block timed with the least state's value under-counts each fanout |
| MAX_TRANSITION_PS | 25.0 ps | max_transition of every output: the largest slew of the tables, so that a following cell's lookup stays on its table |
| MAX_LOAD_FF | 30.0 fF | max_capacitance of an output is the largest load per leg, up to this (the tables' largest), at which the output, driven at the tables' middle input slew (set_input_transition), keeps its transition within max_transition, its differential swing at least MIN_INTERNAL_SWING and every npn's VCE within VCE_LIMIT (Supply and levels) |
| physical-only cells | in the Liberty | the fills, the tap, the decap and the antenna cell as the kit lists its own: area, footprint, pg_pins, dont_use, no timing (the antenna's pin A with its capacitance) |
| composed cells | timed through their library cells | ecl_demux12 and ecl_demux14 have no Liberty group: OpenSTA times each as a netlist of library cells with its SDC (below); ecl_div4 is a cell of the Liberty |
| default_max_transition | 50.0 ps | twice the largest slew of the tables: beyond it a delay would be extrapolated too far |
| input_threshold_pct | 50 % | the differential crossing: a CML edge is judged where its two legs cross |
| slew_threshold_pct | 20..80 % | the part of a CML edge that is not the tail's current limit |
| set_clock_transition | 10 ps | the composed cells' OpenSTA run: the middle slew of the tables |
| set_input_transition | 10 ps | the same for D, DN and CKN |
| set_load | 10 fF | the middle load of the tables on every output |
| CK period | 100 ps | the composed cells are timed at 10 Gb/s (tests/views/t_sta.sh PERIOD), the rate of "10Gbps Demultiplexer using SiGe HBT" (section III) |
| CK waveform | default | rising at 0 and falling at half the period: a clock of 50 % duty, as the benches drive it |
| derates | none | the Liberty corners carry the spread (typ, fast, slow); no set_timing_derate is applied on top of them |

The generated clocks the composed cells state (cells/<cell>/<cell>.sdc), one row each; the
composed cells timed as netlists of library cells are those with an SDC (the other composed
cell, ecl_div4, is a cell of the Liberty).

| clock | cell | source | relation | pin | why |
|---|---|---|---|---|---|
| CKD | ecl_demux12 | port CK | divide_by 2 | xt/Q | the divided clock of a 1:2 DEMUX is the full-rate clock halved by its toggle divider |
| CKH | ecl_demux14 | port CK | divide_by 2 | xv1/Q | the 1:4 DEMUX's first divider halves the full-rate clock |
| CKD | ecl_demux14 | pin xv1/Q, master CKH | edges 2 4 6 | xv2/Q | the second divider toggles at CKH's falling edges: CK/4 |

## Levels

| id | target | why |
|---|---|---|
| swing-demux12-typ | 340..460 mVp-p | the 400 mVp-p differential output across 2 x 50 ohm of "10Gbps Demultiplexer using SiGe HBT" (section III, Table 2), within +-15 %, the spread of the tail current the bias reference holds at every corner (README, Supply and levels) |
| swing-demux12-wcs | 340..460 mVp-p | the same window at the wcs models |

## Speed

A 1:2 DEMUX is clocked at its bit rate: its divide-by-2 toggles at that rate, so the DEMUX's
floors follow the divider's. npn13G2 reaches a transition frequency fT of up to 350 GHz (the kit's README); a static CML
divide-by-2 is bound near fT/3, about 117 GHz, and the wcs models' lower fT lowers that bound.

| id | target | why |
|---|---|---|
| demux12-10g-typ | >= 10 Gb/s | the bit rate of "10Gbps Demultiplexer using SiGe HBT" (section III) |
| demux12-10g-wcs | >= 10 Gb/s | the same at the wcs models |
| div2-c-typ | >= 80.0 GHz | the divider of a 1:2 DEMUX at 80 Gb/s, on the C-only netlist (sim/levels.py DIV_MIN_GHZ holds the bench to it) |
| div2-c-wcs | >= 70.0 GHz | the same at wcs, 12.5 % under typ, about the fall of fT (sim/levels.py DIV_MIN_GHZ) |
| div2-rc-typ | >= 110 GHz | within 6 % of the 117 GHz fT/3 bound, with the wiring's resistance counted (RC-extracted) |
| div2-rc-slow | >= 90 GHz | 18 % under typ: the fall of fT at the wcs models, and a little more for 125 C |
| demux12-rc-typ | >= 100 Gb/s | 10 % under its divider's 110 GHz, for the divider's load in place (the divided-clock route, the followers) |
| demux12-rc-slow | >= 80 Gb/s | 11 % under its divider's 90 GHz at slow |
| demux14-typ | >= 80 Gb/s | its first stage is a 1:2 DEMUX at the full rate: the 1:4 keeps the 1:2's C-only rate, 80 Gb/s |
| demux14-wcs | >= 64 Gb/s | 80 % of typ at the wcs models |

## Energy

| id | target | why |
|---|---|---|
| demux12-energy | <= 1.0 pJ/bit | at the 100 Gb/s of its RC floor (Speed) the 1:2 DEMUX dissipates at most 100 mW, its output drivers included; the 1:4 DEMUX of "10Gbps Demultiplexer using SiGe HBT" spends 140 pJ/bit (1.40 W at 10 Gb/s, section III, Table 2) |

## Area

| id | target | why |
|---|---|---|
| area-latch | <= 500 um2 | a latch in two rows of npns, two-thirds of the 750 um2 the one-row template took (make status, commit fb2c04f) |
| area-div2 | <= 1000 um2 | two latches and their feedback, two-thirds of the one-row template's 1484 um2 (make status, commit fb2c04f) |

## Power straps

| id | target | why |
|---|---|---|
| straps-demux12 | >= 4 x | a composed cell's straps carry its supply: with them cut away, the median resistance from its rails' feed to its device terminals rises at least fourfold (docs/generator.md, Power straps of composed cells) |
| straps-div4 | >= 4 x | the same for the 1:4 divider |

## Electromigration

Every wire, via and contact of every cell carries its DC current within the kit's limits
(SG13G2 Process Specification, section 2.15 "Maximum Current Densities", for 11 years at
105 C; `flow/em_limits.py` reads them from the kit's own copy of it into
build/em_limits.json), and every device within its own rating where the kit gives one
(npn13G2: NPN13G2_ICMAX per emitter, the same specification, section 3.1; rppd: the PCell's
rppdG2_ipspec per um of width). A CML tail carries its current for the circuit's whole life,
so the DC current of the state that loads an element most is the one held to the limit. How
the check counts (`make em`, flow/em_check.py; docs/signoff.md, Electromigration):

| constant | value | why |
|---|---|---|
| EM_CORNERS | typ, slow | typ, where the library's figures are stated; slow (hbt_wcs/res_wcs, 125 C, VBIAS from the bias reference) the hottest corner the library runs: the kit states its limits at 105 C only and gives no derating, so they are applied as stated at both |
| ORDER | 3 | the input vectors run as a de Bruijn sequence of this order: every run of three vectors, so up to three latches in series (a tristage flip-flop) reach every stored state with every input |
| MIN_VECTORS | 32 | at least this many vectors: eight rising edges of one clock pair, a divide-by-4's whole cycle twice |
| HOLD_PS | 300 ps | each vector is held this long and every terminal's current read at its end, once settled to 1 % (a CML tail's self-heating is the same in every state: its current is at its DC value throughout) |
| MAX_TILE_UM | 0.5 um | the largest tile of the wiring's mesh: a cross-section's current does not depend on it, its spread over a via array and along a rail little below it |
| I_FLOOR | 1 nA | a terminal whose current stays below this in every state (a tap's, a diode's leakage, a capacitor at DC) gets no injection |

| id | target | why |
|---|---|---|
| em-<cell> | <= 1.0 ratio | each promised cell's worst ratio of DC current to its limit over its own wiring, its rails and straps (each fed as its neighbours in a row feed it, with its own current only) and its devices' ratings, in every input and stored state at EM_CORNERS: a wire's cross-section against the kit's limit for its width, each cut against the limit per cut, each device against its rating. The kit PCells' own metal and contacts are reported apart (the kit rates its devices by their own ratings) |

## Benches

| id | target | why |
|---|---|---|
| rc-benches | <= 0 benches | every cell holds its stated current, swing, function and rate on its RC-extracted netlist at every corner CI runs |

## Generator

| id | target | why |
|---|---|---|
| solve-time | <= 10 s | a slice solved in at most 10 CPU seconds on one core: the library's layout stays a step of a 2-core build, not its longest part |

## CI

| id | target | why |
|---|---|---|
| ci-time | <= 3600 s | CI (`.ci/run`) ends within the hour on 2 cores, the smallest machine of the project's kind |

## Cells

The cells the library promises: the slices and companions of the 1:2 and 1:4 DEMUX
trees of "10Gbps Demultiplexer using SiGe HBT" (section II, Fig. 1), their drives 2, and the
logic gates a DEMUX's neighbours need. A cell is built when it is laid out, DRC- and
LVS-clean; each row is a row of the list (`cell-<cell>`), not met until then.

| cell | what | why |
|---|---|---|
| ecl_dlatch_lo | D-latch, transparent while CK is low | the DEMUX's latches |
| ecl_dlatch_hi | D-latch, transparent while CK is high | the other phase of the DEMUX's latches |
| ecl_msdff | master-slave D flip-flop | the DEMUX's upper channel |
| ecl_tsdff | tristage D flip-flop (master-slave-slave) | the DEMUX's lower channel, retimed to the upper's edge |
| ecl_div2 | toggle divide-by-2 | the DEMUX's divided clock |
| ecl_div4 | divide-by-4 (two divide-by-2) | the 1:4 DEMUX's clocks |
| ecl_databuf | 50 ohm data input buffer | the DEMUX's data input |
| ecl_clkbuf | 50 ohm clock input buffer and follower | the DEMUX's clock input at the clock level |
| ecl_outbuf | 50 ohm output driver | the DEMUX's outputs |
| ecl_biasref | tail-bias reference | VBIAS for every tail |
| ecl_demux12 | 1:2 DEMUX | the first stage of the tree of "10Gbps Demultiplexer using SiGe HBT" (section II.1, Fig. 1(a)) |
| ecl_demux14 | 1:4 DEMUX | the tree of "10Gbps Demultiplexer using SiGe HBT" (section II.1, Fig. 1(c)) |
| ecl_spare_latch | latch held in a fixed state (transparent, D high) | placed unused, wired in by a metal fix |
| ecl_tiebias | VBIAS tie-off | a block's VBIAS where no reference is placed |
| ecl_decap | decoupling capacitor | supply decoupling in a row |
| ecl_antenna | antenna diode | the router's antenna repair |
| ecl_tap | substrate tap | the substrate tie of a row |
| ecl_fill | filler, 1 site | row fill |
| ecl_fill2 | filler, 2 sites | row fill |
| ecl_fill4 | filler, 4 sites | row fill |
| ecl_fill8 | filler, 8 sites | row fill |
| ecl_dlatch_lo_2 | drive 2 of ecl_dlatch_lo | twice the load at the same speed |
| ecl_dlatch_hi_2 | drive 2 of ecl_dlatch_hi | the same |
| ecl_msdff_2 | drive 2 of ecl_msdff | the same |
| ecl_tsdff_2 | drive 2 of ecl_tsdff | the same |
| ecl_div2_2 | drive 2 of ecl_div2 | the same |
| ecl_databuf_2 | drive 2 of ecl_databuf | the same |
| ecl_clkbuf_2 | drive 2 of ecl_clkbuf | the same |
| ecl_outbuf_2 | drive 2 of ecl_outbuf | two 50 ohm lines per output |
| ecl_and2 | CML AND2 | logic beside the DEMUX (framing, enables) |
| ecl_and2_2 | drive 2 of ecl_and2 | the same |
| ecl_xor2 | CML XOR2 | parity and phase detection beside the DEMUX |
| ecl_xor2_2 | drive 2 of ecl_xor2 | the same |
| ecl_mux2 | CML MUX2 | selecting between channels |
| ecl_mux2_2 | drive 2 of ecl_mux2 | the same |

## Views

The views the library promises of its cells. A view is built when the build wrote it for
every cell it applies to; each row is a row of the list (`view-<view>`).

| view | what | why |
|---|---|---|
| gds | the layout of every laid-out cell (build/cells/<cell>/<cell>.gds) | the block's GDS merge |
| lef | every laid-out cell's macro in lib/urchin_slices.lef, with the SITE | placement and routing |
| png | a picture of every laid-out cell (docs/cells/img) | the datasheets |
| datasheet | docs/cells/<cell>.md for every laid-out cell | the cell's figures for a user |
| verilog | every laid-out cell in lib/urchin_slices.v | simulation and the block's netlist |
| cdl | every laid-out cell in lib/urchin_slices.cdl | the block's LVS |
| spice | every laid-out cell in lib/urchin_slices.spice | simulation of a block |
| liberty-typ | every logic cell in the typ Liberty | timing at typ |
| liberty-fast | every logic cell in the fast Liberty | hold |
| liberty-slow | every logic cell in the slow Liberty | setup |
| liberty-rc | every Liberty characterised on the RC-extracted netlists | the wiring's resistance slows the latches: timing must count it |
| liberty-limits | max_capacitance and max_transition on every output pin of every Liberty | a block's tools keep each output inside the swing and VCE the cell was shown to hold |
| liberty-constraint-tables | setup and hold as tables over data and clock transition, not scalars | a constraint moves with the edges' slews |
| liberty-physical-cells | the physical-only cells (fillers, tap, decap, antenna) in every Liberty, without timing | a block's tools find every cell they place |

## Damage classes

The damages the damage suite (`flow/damage_suite.py`, `make damage-runs`) makes on every cell
in every run; each must be caught by the check named, or say why it cannot apply. A class is
built when the suite's table holds it for every cell with none not caught; each row is a row
of the list (`damage-<class>`).

| class | damage | why |
|---|---|---|
| a1 | spacing, shape moved | DRC sees a shape moved past a spacing rule |
| a2 | spacing, rule lowered | the generator and DRC see a rule the generator was given too small |
| b | lone via removed | LVS sees a net split by a missing cut |
| c | inputs swapped | LVS sees two signal pins exchanged |
| d | inner node cut | LVS sees an inner net cut in two |
| e | LEF pin moved | the LEF check sees a pin off its net's metal |
| f | Liberty delay halved | the re-simulation sees a Liberty delay that is not the cell's |
| g | rails shorted | LVS sees GND, VEE or VBIAS shorted |
| h | W/L past tolerance | LVS alone sees a device's W or L moved just past the tolerance the LVS setup applies |
| i | ports swapped | LVS alone sees two ports of different function exchanged in the cell's `.subckt` line, through a parent that instantiates it by position |

## Checks

Every check the tests run is shown failing on a damaged, garbled or just-past-its-limit input
([signoff.md](signoff.md)); each check not yet shown so is a row `undamaged-<id>` of the list
(`tests/undamaged.json`), never met while it is listed. A finding in a file the project does
not write (a copied reference, the kit) is a row too, met once it is resolved where the file
comes from.

A test case that fails and is not yet fixed is a listed miss (tests/misses.json): the test
still runs it in every run and records that it fails (tests/lib.sh `listed_miss`,
tests/testlib.py `Checks.listed_miss`); each is a row of the list (`miss-<id>`), never met
while it is listed, and a listed miss that passes stops the test until it becomes a check.
`make release` refuses while the list holds any row.
