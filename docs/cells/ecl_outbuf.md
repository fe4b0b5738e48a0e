# ecl_outbuf

CML 50 ohm output driver, non-inverting, Y = A.

![ecl_outbuf](img/ecl_outbuf.png)

Size: 99 sites x 40 tracks (47.52 x 16.8 um, 798.3 um2), 8 devices.

## Pins

| pin | kind | level |
|---|---|---|
| A / AN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| Y / YN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| VBIAS | supply | -1.57 V, the tails' bias line (ecl_biasref) |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 8.11 | 21.9 | 404 | - | - | 1.061 | pass |
| C only | wcs | 7.16 | 19.33 | 370 | - | - | 1.073 | pass |
| RC | fast | 7.39 | 19.95 | 367 | - | - | 1.105 | pass |
| RC | fast_vh | 8.51 | 22.98 | 423 | - | - | 1.112 | pass |
| RC | fast_vl | 6.28 | 16.96 | 312 | - | - | 1.097 | FAIL |
| RC | slow | 7.48 | 20.2 | 396 | - | - | 0.997 | pass |
| RC | slow_vh | 8.37 | 22.6 | 443 | - | - | 1.004 | pass |
| RC | slow_vl | 6.59 | 17.79 | 349 | - | - | 0.988 | FAIL |
| RC | typ | 7.17 | 19.36 | 369 | - | - | 1.066 | pass |
| RC | typ_vh | 8.32 | 22.46 | 429 | - | - | 1.072 | pass |
| RC | typ_vl | 6.33 | 17.09 | 326 | - | - | 1.055 | FAIL |
| RC | wcs | 6.41 | 17.31 | 341 | - | - | 1.075 | FAIL |

## Liberty (typ)

Input capacitance: A 9.34 fF, AN 9.34 fF.

Sources: `cells/ecl_outbuf/` (schematic, model, bench); views in `lib/`.
