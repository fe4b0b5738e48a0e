# ecl_div4

divide-by-4, two ecl_div2 toggle stages in cascade.

![ecl_div4](img/ecl_div4.png)

Size: 422 sites x 40 tracks (202.56 x 16.8 um, 3403.0 um2), 51 devices.

## Pins

| pin | kind | level |
|---|---|---|
| CK / CKN | differential pair | true / complement clock |
| Q / QN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| VBIAS | supply | -1.57 V, the tails' bias line (the bias reference) |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 9.96 | 26.89 | 814 | 16.1 | 80.0 | 1.287 | pass |
| C only | wcs | 8.84 | 23.87 | 778 | 18.8 | 70.0 | 1.28 | pass |
| RC | slow | 8.58 | 23.17 | 787 | 25.3 | 50.0 | 1.259 | FAIL |
| RC | typ | 9.11 | 24.6 | 797 | 19.7 | 70.0 | 1.26 | FAIL |

## Liberty (typ)

Input capacitance: CK 7.94 fF, CKN 7.94 fF.

Sources: `cells/ecl_div4/` (schematic, model, bench); views in `lib/`.
