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

## Liberty (typ)

Input capacitance: A 8.99 fF, AN 8.99 fF.

Sources: `cells/ecl_outbuf/` (schematic, model, bench); views in `lib/`.
