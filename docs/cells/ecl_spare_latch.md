# ecl_spare_latch

a latch with its inputs tied so it holds Q = 1, QN = 0.

![ecl_spare_latch](img/ecl_spare_latch.png)

Size: 54 sites x 44 tracks (25.92 x 18.48 um, 479.0 um2), 11 devices.

The kit's CMOS cell of the same function: sg13g2_dlhq_1 (30.8 um2).

## Pins

| pin | kind | level |
|---|---|---|
| Q / QN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| VBIAS | supply | -1.57 V, the tails' bias line (the bias reference) |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 2.02 | 5.45 | 401 | - | - | 1.449 | pass |
| C only | wcs | 1.78 | 4.81 | 382 | - | - | 1.487 | pass |
| RC | slow | 1.76 | 4.75 | 408 | - | - | 1.396 | pass |
| RC | typ | 1.91 | 5.16 | 414 | - | - | 1.507 | pass |

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): -.
Outputs: max_capacitance 30 fF per leg (a constant output: no edge for a load to slow), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **5.292** (limit 1.0) over 2 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 237 | 42 | 5.292 | wire Metal1 0.24 um, 1.905 mA of 0.360 |
| rails and straps | 17 | 6 | 3.602 | rail Metal1 0.42 um, 1.513 mA of 0.420 |
| devices | 10 | 0 | 0.795 | XPEX4 rppd (w=2 um): 1.909 mA of 2.400 |
| the kit PCells' own metal and contacts (apart) | 90 | 6 | 3.881 | wire Metal1 0.24 um, 1.397 mA of 0.360 |

Sources: `cells/ecl_spare_latch/` (schematic, model, bench); views in `lib/`.
