# ecl_antenna

antenna diode on net A (to the substrate at VEE); no logic function.

![ecl_antenna](img/ecl_antenna.png)

Size: 7 sites x 44 tracks (3.36 x 18.48 um, 62.1 um2), 3 devices.

The kit's CMOS cell of the same function: sg13g2_antennanp (5.4 um2).

## Pins

| pin | kind | level |
|---|---|---|
| A | signal | - |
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

Input capacitance (each pin in its worse input state): A 0.62 fF.

## Electromigration (DC current against the kit's limits)

Worst ratio **0.000** (limit 1.0) over 2 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 0 | 0 | - | - |
| rails and straps | 0 | 0 | - | - |
| devices | 0 | 0 | - | - |
| the kit PCells' own metal and contacts (apart) | 0 | 0 | - | - |

Sources: `cells/ecl_antenna/` (schematic, model, bench); views in `lib/`.
