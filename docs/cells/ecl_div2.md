# ecl_div2

master-slave toggle divider; Q toggles at each rising edge of CK.

![ecl_div2](img/ecl_div2.png)

Size: 184 sites x 40 tracks (88.32 x 16.8 um, 1483.8 um2), 22 devices.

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
| C only | typ | 4.05 | 10.94 | 820 | 6.2 | 90.0 | 1.451 | pass |
| C only | wcs | 3.58 | 9.67 | 776 | 7.2 | 75.0 | 1.452 | pass |
| RC | fast | 4.04 | 10.91 | 837 | 5.8 | 100.0 | 1.434 | pass |
| RC | fast_vh | 4.02 | 10.85 | 832 | 5.8 | 100.0 | 1.434 | pass |
| RC | fast_vl | 4.05 | 10.94 | 842 | 5.9 | 100.0 | 1.433 | pass |
| RC | slow | 3.39 | 9.15 | 794 | 9.3 | 60.0 | 1.407 | FAIL |
| RC | slow_vh | 3.42 | 9.23 | 802 | 9.3 | 60.0 | 1.407 | FAIL |
| RC | slow_vl | 3.35 | 9.05 | 786 | 9.3 | 60.0 | 1.408 | FAIL |
| RC | typ | 3.67 | 9.91 | 811 | 7.1 | 80.0 | 1.425 | pass |
| RC | typ_vh | 3.71 | 10.02 | 817 | 7.2 | 80.0 | 1.422 | pass |
| RC | typ_vl | 3.69 | 9.96 | 814 | 7.2 | 80.0 | 1.422 | pass |
| RC | wcs | 3.27 | 8.83 | 775 | 8.1 | 65.0 | 1.43 | FAIL |

## Liberty (typ)

Input capacitance: CK 7.82 fF, CKN 7.82 fF.

Sources: `cells/ecl_div2/` (schematic, model, bench); views in `lib/`.
