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
| RC | fast | 5.95 | 16.07 | 317 | - | - | 1.096 | FAIL |
| RC | fast_vh | 6.83 | 18.44 | 364 | - | - | 1.101 | pass |
| RC | fast_vl | 5.08 | 13.72 | 271 | - | - | 1.09 | FAIL |
| RC | slow | 6.25 | 16.88 | 350 | - | - | 0.987 | FAIL |
| RC | slow_vh | 6.98 | 18.85 | 391 | - | - | 0.994 | pass |
| RC | slow_vl | 5.53 | 14.93 | 310 | - | - | 0.978 | FAIL |
| RC | typ | 5.88 | 15.88 | 322 | - | - | 1.056 | FAIL |
| RC | typ_vh | 6.81 | 18.39 | 373 | - | - | 1.06 | pass |
| RC | typ_vl | 5.21 | 14.07 | 286 | - | - | 1.046 | FAIL |
| RC | wcs | 5.34 | 14.42 | 300 | - | - | 1.066 | FAIL |

## Liberty (typ)

Input capacitance: A 8.99 fF, AN 8.99 fF.

Sources: `cells/ecl_outbuf/` (schematic, model, bench); views in `lib/`.
