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
| C only | typ | 1.89 | 5.1 | 754 | - | - | 1.261 | pass |
| C only | wcs | 1.68 | 4.54 | 780 | - | - | 1.283 | pass |
| RC | fast | 1.82 | 4.91 | 814 | - | - | 1.306 | pass |
| RC | fast_vh | 2.15 | 5.8 | 818 | - | - | 1.31 | pass |
| RC | fast_vl | 1.49 | 4.02 | 807 | - | - | 1.3 | pass |
| RC | slow | 1.9 | 5.13 | 852 | - | - | 1.228 | FAIL |
| RC | slow_vh | 2.16 | 5.83 | 856 | - | - | 1.236 | FAIL |
| RC | slow_vl | 1.64 | 4.43 | 846 | - | - | 1.219 | FAIL |
| RC | typ | 1.82 | 4.91 | 832 | - | - | 1.278 | FAIL |
| RC | typ_vh | 2.11 | 5.7 | 836 | - | - | 1.284 | FAIL |
| RC | typ_vl | 1.53 | 4.13 | 826 | - | - | 1.271 | FAIL |
| RC | wcs | 1.62 | 4.37 | 852 | - | - | 1.3 | FAIL |

## Liberty (typ)

Input capacitance: A 5.4 fF, AN 5.4 fF.

Sources: `cells/ecl_clkbuf/` (schematic, model, bench); views in `lib/`.
