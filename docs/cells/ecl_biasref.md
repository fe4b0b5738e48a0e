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

## Liberty (typ)

Input capacitance: -.

Sources: `cells/ecl_biasref/` (schematic, model, bench); views in `lib/`.
