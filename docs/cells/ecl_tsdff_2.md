# ecl_tsdff_2

tristage D flip-flop.

![ecl_tsdff_2](img/ecl_tsdff_2.png)

Size: 195 sites x 44 tracks (93.6 x 18.48 um, 1729.7 um2), 33 devices.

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
| C only | typ | 12.16 | 32.83 | 931 | 4.7 | - | 1.437 | pass |
| C only | wcs | 10.74 | 29.0 | 885 | 5.5 | - | 1.44 | pass |
| RC | slow | 9.44 | 25.49 | 777 | 8.7 | - | 1.39 | pass |
| RC | typ | 10.47 | 28.27 | 838 | 6.7 | - | 1.41 | pass |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_tsdff_2_wave](img/ecl_tsdff_2_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): CK 30.59 fF, CKN 32.23 fF, D 9.48 fF, DN 9.82 fF.
Setup rise 2.25 ps, fall 2.25 ps; hold rise 0.0 ps, fall 0.0 ps (data and clock transition 10 ps, the worse of the clock histories; tables over 4, 10, 25 ps in the Liberty).
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **15.521** (limit 1.0) over 134 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 667 | 204 | 10.032 | wire Metal1 0.24 um, 3.612 mA of 0.360 |
| rails and straps | 33 | 25 | 15.521 | rail Metal1 0.42 um, 6.519 mA of 0.420 |
| devices | 30 | 0 | 0.754 | XPEX10 rppd (w=4 um): 3.618 mA of 4.800 |
| the kit PCells' own metal and contacts (apart) | 423 | 40 | 7.187 | wire Metal1 0.44 um, 3.162 mA of 0.440 |

Sources: `cells/ecl_tsdff_2/` (schematic, model, bench); views in `lib/`.
