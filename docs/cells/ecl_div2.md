# ecl_div2

master-slave toggle divider; Q toggles at each rising edge of CK.

![ecl_div2](img/ecl_div2.png)

Size: 184 sites x 40 tracks (88.32 x 16.8 um, 1483.8 um2), 22 devices.

## Pins

| pin | kind | level |
|---|---|---|
| CK / CKN | differential pair | true / complement clock |
| Q / QN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| VBIAS | supply | -1.57 V, the tails' bias line (ecl_biasref) |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 4.05 | 10.94 | 820 | 6.2 | 90.0 | 1.451 | pass |
| C only | wcs | 3.58 | 9.67 | 776 | 7.2 | 75.0 | 1.452 | pass |

## Liberty (typ)

Input capacitance: CK 7.82 fF, CKN 7.82 fF.

Sources: `cells/ecl_div2/` (schematic, model, bench); views in `lib/`.
