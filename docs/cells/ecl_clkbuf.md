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
| RC | fast | 1.85 | 5.0 | 756 | - | - | 1.28 | pass |
| RC | fast_vh | 2.18 | 5.89 | 760 | - | - | 1.285 | pass |
| RC | fast_vl | 1.52 | 4.1 | 751 | - | - | 1.275 | pass |
| RC | slow | 1.92 | 5.18 | 802 | - | - | 1.209 | pass |
| RC | slow_vh | 2.18 | 5.89 | 807 | - | - | 1.216 | pass |
| RC | slow_vl | 1.66 | 4.48 | 797 | - | - | 1.2 | pass |
| RC | typ | 1.84 | 4.97 | 779 | - | - | 1.256 | pass |
| RC | typ_vh | 2.13 | 5.75 | 783 | - | - | 1.262 | pass |
| RC | typ_vl | 1.55 | 4.19 | 773 | - | - | 1.248 | pass |
| RC | wcs | 1.63 | 4.4 | 803 | - | - | 1.279 | pass |

## Liberty (typ)

Input capacitance: A 5.59 fF, AN 5.59 fF.

Sources: `cells/ecl_clkbuf/` (schematic, model, bench); views in `lib/`.
