# ecl_tap

substrate tap: one ptap1 tying the substrate to VEE (a row needs one within 60 sites of every npn13G2).

![ecl_tap](img/ecl_tap.png)

Size: 3 sites x 44 tracks (1.44 x 18.48 um, 26.6 um2), 1 devices.

## Pins

| pin | kind | level |
|---|---|---|
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | - | - | - | - | - | - | pass |
| C only | wcs | - | - | - | - | - | - | pass |
| RC | slow | - | - | - | - | - | - | pass |
| RC | typ | - | - | - | - | - | - | pass |

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): -.

## Electromigration (DC current against the kit's limits)

Worst ratio **0.000** (limit 1.0) over 2 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 0 | 0 | - | - |
| rails and straps | 0 | 0 | - | - |
| devices | 0 | 0 | - | - |
| the kit PCells' own metal and contacts (apart) | 0 | 0 | - | - |

Sources: `cells/ecl_tap/` (schematic, model, bench); views in `lib/`.
