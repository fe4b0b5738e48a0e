# ecl_outbuf

CML 50 ohm output driver, non-inverting, Y = A.

![ecl_outbuf](img/ecl_outbuf.png)

Size: 99 sites x 40 tracks (47.52 x 16.8 um, 798.3 um2), 8 devices.

## Pins

| pin | kind | level |
|---|---|---|
| A / AN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| Y / YN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| VBIAS | supply | -1.57 V, the tails' bias line (the bias reference) |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 8.11 | 21.9 | 404 | - | - | 1.061 | pass |
| C only | wcs | 7.16 | 19.33 | 370 | - | - | 1.073 | pass |
| RC | fast | 7.74 | 20.9 | 389 | - | - | 1.136 | pass |
| RC | fast_vh | 7.72 | 20.84 | 387 | - | - | 1.137 | pass |
| RC | fast_vl | 7.45 | 20.12 | 373 | - | - | 1.13 | pass |
| RC | slow | 6.53 | 17.63 | 348 | - | - | 1.008 | FAIL |
| RC | slow_vh | 6.59 | 17.79 | 351 | - | - | 1.01 | FAIL |
| RC | slow_vl | 6.44 | 17.39 | 343 | - | - | 1.006 | FAIL |
| RC | typ | 7.12 | 19.22 | 369 | - | - | 1.088 | pass |
| RC | typ_vh | 7.16 | 19.33 | 372 | - | - | 1.089 | pass |
| RC | typ_vl | 7.03 | 18.98 | 365 | - | - | 1.084 | pass |
| RC | wcs | 6.37 | 17.2 | 340 | - | - | 1.093 | FAIL |

## Liberty (typ)

Input capacitance: A 9.02 fF, AN 9.02 fF.

Sources: `cells/ecl_outbuf/` (schematic, model, bench); views in `lib/`.
