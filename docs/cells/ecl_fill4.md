# ecl_fill4

filler, 4 sites: the GND, VEE and VBIAS rails across, no devices.

![ecl_fill4](img/ecl_fill4.png)

Size: 4 sites x 44 tracks (1.92 x 18.48 um, 35.5 um2), 0 devices.

The kit's CMOS cell of the same function: sg13g2_fill_4 (7.3 um2).

## Pins

| pin | kind | level |
|---|---|---|
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |
| VBIAS | supply | -1.57 V, the tails' bias line (the bias reference) |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 0.0 | 0.0 | - | - | - | - | pass |
| C only | wcs | 0.0 | 0.0 | - | - | - | - | pass |
| RC | slow | 0.0 | 0.0 | - | - | - | - | pass |
| RC | typ | 0.0 | 0.0 | - | - | - | - | pass |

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

Sources: `cells/ecl_fill4/` (schematic, model, bench); views in `lib/`.
