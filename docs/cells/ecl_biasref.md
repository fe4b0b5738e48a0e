# ecl_biasref

tail-bias reference: VBIAS is a VBE (a shunt npn13G2) plus a voltage held against VEE and temperature (a PTAT and a CTAT current in one rppd) above VEE, so every tail on the line carries that voltage over its RT.

![ecl_biasref](img/ecl_biasref.png)

Size: 59 sites x 44 tracks (28.32 x 18.48 um, 523.4 um2), 10 devices.

## Pins

| pin | kind | level |
|---|---|---|
| VBIAS | supply | -1.57 V, the tails' bias line (the bias reference) |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 2.25 | 6.08 | - | - | - | 1.098 | pass |
| C only | wcs | 2.04 | 5.51 | - | - | - | 1.11 | pass |
| RC | fast | 2.27 | 6.13 | - | - | - | 1.124 | pass |
| RC | fast_vh | 2.47 | 6.67 | - | - | - | 1.124 | pass |
| RC | fast_vl | 2.07 | 5.59 | - | - | - | 1.124 | pass |
| RC | slow | 2.01 | 5.43 | - | - | - | 0.99 | pass |
| RC | slow_vh | 2.17 | 5.86 | - | - | - | 0.99 | pass |
| RC | slow_vl | 1.86 | 5.02 | - | - | - | 0.99 | pass |
| RC | typ | 2.12 | 5.72 | - | - | - | 1.073 | pass |
| RC | typ_vh | 2.3 | 6.21 | - | - | - | 1.073 | pass |
| RC | typ_vl | 1.95 | 5.27 | - | - | - | 1.073 | pass |
| RC | wcs | 1.94 | 5.24 | - | - | - | 1.083 | pass |

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): -.

## Electromigration (DC current against the kit's limits)

Worst ratio **5.959** (limit 1.0) over 6 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 165 | 43 | 5.959 | wire Metal1 0.24 um, 2.145 mA of 0.360 |
| rails and straps | 24 | 8 | 4.683 | rail Metal1 0.42 um, 1.967 mA of 0.420 |
| devices | 9 | 0 | 0.779 | XPEX3 rppd (w=0.5 um): 0.468 mA of 0.600 |
| the kit PCells' own metal and contacts (apart) | 95 | 9 | 3.951 | wire Metal1 0.30 um, 1.423 mA of 0.360 |

Sources: `cells/ecl_biasref/` (schematic, model, bench); views in `lib/`.
