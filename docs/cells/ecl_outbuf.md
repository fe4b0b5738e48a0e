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
| RC | fast | 6.77 | 18.28 | 340 | - | - | 1.125 | FAIL |
| RC | fast_vh | 6.61 | 17.85 | 332 | - | - | 1.123 | FAIL |
| RC | fast_vl | 6.87 | 18.55 | 345 | - | - | 1.124 | pass |
| RC | slow | 5.99 | 16.17 | 319 | - | - | 1.0 | FAIL |
| RC | slow_vh | 6.0 | 16.2 | 320 | - | - | 1.0 | FAIL |
| RC | slow_vl | 5.97 | 16.12 | 318 | - | - | 0.999 | FAIL |
| RC | typ | 7.12 | 19.22 | 369 | - | - | 1.088 | pass |
| RC | typ_vh | 6.33 | 17.09 | 329 | - | - | 1.076 | FAIL |
| RC | typ_vl | 6.45 | 17.42 | 335 | - | - | 1.077 | FAIL |
| RC | wcs | 6.37 | 17.2 | 340 | - | - | 1.093 | FAIL |

## Liberty (typ)

Input capacitance: A 9.02 fF, AN 9.02 fF.

Sources: `cells/ecl_outbuf/` (schematic, model, bench); views in `lib/`.
