# ecl_tiebias

bias tie-off: an rppd from VBIAS to VEE, for a row whose bias line has no reference (it holds the tails off).

![ecl_tiebias](img/ecl_tiebias.png)

Size: 6 sites x 44 tracks (2.88 x 18.48 um, 53.2 um2), 2 devices.

The kit's CMOS cell of the same function: sg13g2_tielo (7.3 um2).

## Pins

| pin | kind | level |
|---|---|---|
| VBIAS | supply | -1.57 V, the tails' bias line (the bias reference) |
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

Worst ratio **0.025** (limit 1.0) over 2 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 9 | 0 | 0.025 | Via1, 1 cut(s), 0.010 mA in one of 0.400 |
| rails and straps | 7 | 0 | 0.025 | Via1, 1 cut(s), 0.010 mA in one of 0.400 |
| devices | 1 | 0 | 0.017 | XPEX2 rppd (w=0.5 um): 0.010 mA of 0.600 |
| the kit PCells' own metal and contacts (apart) | 9 | 0 | 0.020 | rail Metal1 0.46 um, 0.009 mA of 0.460 |

Sources: `cells/ecl_tiebias/` (schematic, model, bench); views in `lib/`.
