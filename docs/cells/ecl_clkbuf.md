# ecl_clkbuf

non-inverting differential buffer, Y = A.

![ecl_clkbuf](img/ecl_clkbuf.png)

Size: 54 sites x 40 tracks (25.92 x 16.8 um, 435.5 um2), 9 devices.

The kit's CMOS cell of the same function: sg13g2_buf_1 (7.3 um2).

## Pins

| pin | kind | level |
|---|---|---|
| A / AN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| Y / YN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 1.89 | 5.1 | 753 | - | - | 1.261 | pass |
| C only | wcs | 1.68 | 4.54 | 779 | - | - | 1.284 | pass |
| RC | fast | 1.82 | 4.91 | 736 | - | - | 1.277 | pass |
| RC | fast_vh | 2.15 | 5.8 | 739 | - | - | 1.282 | pass |
| RC | fast_vl | 1.5 | 4.05 | 731 | - | - | 1.272 | pass |
| RC | slow | 1.9 | 5.13 | 785 | - | - | 1.205 | pass |
| RC | slow_vh | 2.16 | 5.83 | 789 | - | - | 1.213 | pass |
| RC | slow_vl | 1.65 | 4.46 | 780 | - | - | 1.197 | pass |
| RC | typ | 1.82 | 4.91 | 760 | - | - | 1.253 | pass |
| RC | typ_vh | 2.11 | 5.7 | 764 | - | - | 1.259 | pass |
| RC | typ_vl | 1.54 | 4.16 | 755 | - | - | 1.245 | pass |
| RC | wcs | 1.62 | 4.37 | 785 | - | - | 1.276 | pass |

## Liberty (typ)

Input capacitance: A 5.94 fF, AN 5.94 fF.

Sources: `cells/ecl_clkbuf/` (schematic, model, bench); views in `lib/`.
