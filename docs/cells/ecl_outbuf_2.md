# ecl_outbuf_2

CML 50 ohm output driver, non-inverting, Y = A.

![ecl_outbuf_2](img/ecl_outbuf_2.png)

Size: 83 sites x 44 tracks (39.84 x 18.48 um, 736.2 um2), 8 devices.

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
| C only | typ | 17.25 | 46.58 | 429 | - | - | 1.065 | pass |
| C only | wcs | 15.18 | 40.99 | 392 | - | - | 1.076 | pass |
| RC | slow | 12.84 | 34.67 | 353 | - | - | 1.023 | FAIL |
| RC | typ | 14.02 | 37.85 | 378 | - | - | 1.1 | pass |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_outbuf_2_wave](img/ecl_outbuf_2_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): A 36.31 fF, AN 37.43 fF.
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **39.850** (limit 1.0) over 66 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 86 | 35 | 39.850 | wire Metal1 0.24 um, 14.346 mA of 0.360 |
| rails and straps | 15 | 10 | 26.730 | rail Metal1 0.42 um, 11.227 mA of 0.420 |
| devices | 7 | 0 | 0.688 | XPEX4 rppd (w=17.4 um): 14.374 mA of 20.880 |
| the kit PCells' own metal and contacts (apart) | 154 | 15 | 28.566 | wire Metal1 0.44 um, 12.569 mA of 0.440 |

Sources: `cells/ecl_outbuf_2/` (schematic, model, bench); views in `lib/`.
