# ecl_biasref

tail-bias reference: a diode-connected copy of a latch tail (npn13G2 and RT) fed from GND through RREF; its VBIAS sets the current of every tail on the line.

![ecl_biasref](img/ecl_biasref.png)

Size: 28 sites x 40 tracks (13.44 x 16.8 um, 225.8 um2), 5 devices.

## Pins

| pin | kind | level |
|---|---|---|
| VBIAS | supply | -1.57 V, the tails' bias line (ecl_biasref) |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 2.03 | 5.48 | - | - | - | 0.924 | pass |
| C only | wcs | 1.82 | 4.91 | - | - | - | 0.938 | pass |
| RC | fast | 1.82 | 4.91 | - | - | - | 0.943 | pass |
| RC | fast_vh | 2.09 | 5.64 | - | - | - | 0.951 | FAIL |
| RC | fast_vl | 1.56 | 4.21 | - | - | - | 0.935 | FAIL |
| RC | slow | 1.87 | 5.05 | - | - | - | 0.868 | pass |
| RC | slow_vh | 2.08 | 5.62 | - | - | - | 0.879 | FAIL |
| RC | slow_vl | 1.65 | 4.46 | - | - | - | 0.856 | FAIL |
| RC | typ | 1.81 | 4.89 | - | - | - | 0.915 | pass |
| RC | typ_vh | 2.05 | 5.54 | - | - | - | 0.925 | FAIL |
| RC | typ_vl | 1.57 | 4.24 | - | - | - | 0.905 | FAIL |
| RC | wcs | 1.63 | 4.4 | - | - | - | 0.929 | pass |

## Liberty (typ)

Input capacitance: -.

Sources: `cells/ecl_biasref/` (schematic, model, bench); views in `lib/`.
