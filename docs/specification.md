# Specification

What the library promises, each figure with its reason. Every row of the list of figures not
yet met (`reports/figures.md`, from `tech/targets.json` and `cells/*/targets.json`) cites one
section of this page as its source, and `flow/figures.py` holds each row against the table of
that section: a row whose id or target this page does not state is refused (tests/flow/t_figures.sh
shows it on a changed copy). This page holds the figures the list judges; the supply, levels,
Liberty, corners and extraction pairings are written into it with issue 19.

Each table: the row's id in the list, its target as the list prints it, and why.

## Levels

| id | target | why |
|---|---|---|
| swing-demux12-typ | 340..460 mVp-p | the 400 mVp-p differential output across 2 x 50 ohm of the reference paper ("10Gbps Demultiplexer using SiGe HBT", section III, Table 2), within +-15 %, the spread of the tail current the bias reference holds at every corner (README, Supply and levels) |
| swing-demux12-wcs | 340..460 mVp-p | the same window at the wcs models |

## Speed

A 1:2 DEMUX is clocked at its bit rate: its divide-by-2 toggles at that rate, so the DEMUX's
floors follow the divider's. npn13G2's simulated peak fT is 352 GHz at hbt_typ and 294 GHz at
hbt_wcs (16 % lower); a static CML divide-by-2 is bound near fT/3 (about 117 GHz typ).

| id | target | why |
|---|---|---|
| demux12-10g-typ | >= 10 Gb/s | the reference paper's bit rate ("10Gbps Demultiplexer using SiGe HBT", section III) |
| demux12-10g-wcs | >= 10 Gb/s | the same at the wcs models |
| div2-c-typ | >= 80.0 GHz | the divider of a 1:2 DEMUX at 80 Gb/s, on the C-only netlist (sim/levels.py DIV_MIN_GHZ holds the bench to it) |
| div2-c-wcs | >= 70.0 GHz | the same at wcs, 12.5 % under typ, about the fall of fT (sim/levels.py DIV_MIN_GHZ) |
| div2-rc-typ | >= 110 GHz | within 6 % of the fT/3 bound, with the wiring's resistance counted (RC-extracted) |
| div2-rc-slow | >= 90 GHz | 18 % under typ: the 16 % fall of fT at the wcs models, and a little more for 125 C |
| demux12-rc-typ | >= 100 Gb/s | 10 % under its divider's 110 GHz, for the divider's load in place (the divided-clock route, the followers) |
| demux12-rc-slow | >= 80 Gb/s | 11 % under its divider's 90 GHz at slow |
| demux14-typ | >= 80 Gb/s | its first stage is a 1:2 DEMUX at the full rate: the 1:4 keeps the 1:2's C-only rate, 80 Gb/s |
| demux14-wcs | >= 64 Gb/s | 80 % of typ at the wcs models |

## Energy

| id | target | why |
|---|---|---|
| demux12-energy | <= 1.0 pJ/bit | at the 100 Gb/s of its RC floor (Speed) the 1:2 DEMUX dissipates at most 100 mW, its output drivers included; the reference paper's 1:4 spends 140 pJ/bit (1.40 W at 10 Gb/s, section III, Table 2) |

## Area

| id | target | why |
|---|---|---|
| area-latch | <= 500 um2 | a latch in two rows of npns, two-thirds of the 750 um2 the one-row template took |
| area-div2 | <= 1000 um2 | two latches and their feedback, two-thirds of the one-row template's 1484 um2 |

## Power straps

| id | target | why |
|---|---|---|
| straps-demux12 | >= 4 x | a composed cell's straps carry its supply: with them cut away, the median resistance from its rails' feed to its device terminals rises at least fourfold (docs/generator.md, Power straps of composed cells) |
| straps-div4 | >= 4 x | the same for the 1:4 divider |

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

## Checks

Every check the tests run is shown failing on a damaged, garbled or just-past-its-limit input
([signoff.md](signoff.md)); each check not yet shown so is a row `undamaged-<id>` of the list
(`tests/undamaged.json`), never met while it is listed. A finding in a file the project does
not write (a copied reference, the kit) is a row too, met once it is resolved where the file
comes from.
