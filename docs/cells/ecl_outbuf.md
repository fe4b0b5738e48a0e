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
| RC | fast | 6.03 | 16.28 | 321 | - | - | 1.097 | FAIL |
| RC | fast_vh | 5.97 | 16.12 | 318 | - | - | 1.097 | FAIL |
| RC | fast_vl | 6.08 | 16.42 | 324 | - | - | 1.097 | FAIL |
| RC | slow | 5.4 | 14.58 | 303 | - | - | 0.977 | FAIL |
| RC | slow_vh | 5.45 | 14.72 | 305 | - | - | 0.978 | FAIL |
| RC | slow_vl | 5.34 | 14.42 | 299 | - | - | 0.975 | FAIL |
| RC | typ | 5.88 | 15.88 | 322 | - | - | 1.056 | FAIL |
| RC | typ_vh | 5.72 | 15.44 | 314 | - | - | 1.052 | FAIL |
| RC | typ_vl | 5.72 | 15.44 | 313 | - | - | 1.051 | FAIL |
| RC | wcs | 5.34 | 14.42 | 300 | - | - | 1.066 | FAIL |

## Liberty (typ)

Input capacitance: A 8.99 fF, AN 8.99 fF.

Sources: `cells/ecl_outbuf/` (schematic, model, bench); views in `lib/`.
