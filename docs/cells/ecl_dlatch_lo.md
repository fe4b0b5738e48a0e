# ecl_dlatch_lo

active-low D-latch, transparent while CK is low.

![ecl_dlatch_lo](img/ecl_dlatch_lo.png)

Size: 93 sites x 40 tracks (44.64 x 16.8 um, 750.0 um2), 11 devices.

The kit's CMOS cell of the same function: sg13g2_dlhq_1 (30.8 um2).

## Pins

| pin | kind | level |
|---|---|---|
| D / DN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| CK / CKN | differential pair | true / complement clock |
| Q / QN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| VBIAS | supply | -1.57 V, the tails' bias line (the bias reference) |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 2.02 | 5.45 | 908 | 3.4 | - | 1.449 | pass |
| C only | wcs | 1.79 | 4.83 | 861 | 3.9 | - | 1.449 | pass |
| RC | fast | 2.04 | 5.51 | 896 | 2.9 | - | 1.452 | pass |
| RC | fast_vh | 2.03 | 5.48 | 892 | 2.9 | - | 1.452 | pass |
| RC | fast_vl | 2.04 | 5.51 | 900 | 3.0 | - | 1.452 | pass |
| RC | slow | 1.71 | 4.62 | 837 | 4.6 | - | 1.417 | pass |
| RC | slow_vh | 1.73 | 4.67 | 844 | 4.6 | - | 1.417 | pass |
| RC | slow_vl | 1.69 | 4.56 | 829 | 4.6 | - | 1.417 | pass |
| RC | typ | 1.85 | 5.0 | 880 | 3.6 | - | 1.444 | pass |
| RC | typ_vh | 1.87 | 5.05 | 877 | 3.6 | - | 1.441 | pass |
| RC | typ_vl | 1.86 | 5.02 | 874 | 3.6 | - | 1.441 | pass |
| RC | wcs | 1.65 | 4.46 | 837 | 4.1 | - | 1.444 | pass |

## Liberty (typ)

Input capacitance: CK 2.74 fF, CKN 2.74 fF, D 4.27 fF, DN 4.27 fF.
Setup fall 2.15 ps, rise 2.15 ps; hold fall -1.37 ps, rise -1.37 ps.

Sources: `cells/ecl_dlatch_lo/` (schematic, model, bench); views in `lib/`.
