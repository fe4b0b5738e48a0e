# ecl_outbuf

CML 50 ohm output driver, non-inverting, Y = A.

![ecl_outbuf](img/ecl_outbuf.png)

Size: 54 sites x 44 tracks (25.92 x 18.48 um, 479.0 um2), 8 devices.

## Pins

| pin | kind | level |
|---|---|---|
| A / AN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| Y / YN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| VBIAS | supply | -1.57 V, the tails' bias line (the bias reference) |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 8.6 | 23.22 | 428 | - | - | 1.065 | pass |
| C only | wcs | 7.57 | 20.44 | 391 | - | - | 1.076 | pass |
| RC | fast | 8.68 | 23.44 | 433 | - | - | 1.121 | pass |
| RC | fast_vh | 8.65 | 23.36 | 431 | - | - | 1.122 | pass |
| RC | fast_vl | 8.45 | 22.82 | 423 | - | - | 1.116 | pass |
| RC | slow | 7.16 | 19.33 | 380 | - | - | 1.001 | pass |
| RC | slow_vh | 7.24 | 19.55 | 384 | - | - | 1.003 | pass |
| RC | slow_vl | 7.07 | 19.09 | 375 | - | - | 1.0 | pass |
| RC | typ | 7.92 | 21.38 | 409 | - | - | 1.079 | pass |
| RC | typ_vh | 7.94 | 21.44 | 410 | - | - | 1.078 | pass |
| RC | typ_vl | 7.83 | 21.14 | 405 | - | - | 1.074 | pass |
| RC | wcs | 7.03 | 18.98 | 375 | - | - | 1.087 | pass |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_outbuf_wave](img/ecl_outbuf_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): A 18.43 fF, AN 18.62 fF.
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **21.987** (limit 1.0) over 66 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 86 | 33 | 21.987 | wire Metal1 0.24 um, 7.915 mA of 0.360 |
| rails and straps | 15 | 10 | 14.775 | rail Metal1 0.42 um, 6.205 mA of 0.420 |
| devices | 7 | 0 | 0.760 | XPEX4 rppd (w=8.7 um): 7.931 mA of 10.440 |
| the kit PCells' own metal and contacts (apart) | 107 | 15 | 13.463 | wire Metal1 0.44 um, 5.924 mA of 0.440 |

Sources: `cells/ecl_outbuf/` (schematic, model, bench); views in `lib/`.
