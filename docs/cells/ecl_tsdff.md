# ecl_tsdff

tristage D flip-flop.

![ecl_tsdff](img/ecl_tsdff.png)

Size: 158 sites x 44 tracks (75.84 x 18.48 um, 1401.5 um2), 33 devices.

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
| C only | typ | 6.07 | 16.39 | 930 | 5.0 | - | 1.436 | pass |
| C only | wcs | 5.36 | 14.47 | 884 | 5.8 | - | 1.437 | pass |
| RC | slow | 5.01 | 13.53 | 861 | 8.3 | - | 1.404 | pass |
| RC | typ | 5.5 | 14.85 | 933 | 6.4 | - | 1.422 | pass |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_tsdff_wave](img/ecl_tsdff_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): CK 18.8 fF, CKN 17.4 fF, D 4.83 fF, DN 4.83 fF.
Setup rise 2.25 ps, fall 2.75 ps; hold rise 0.0 ps, fall -1.25 ps (data and clock transition 10 ps, the worse of the clock histories; tables over 4, 10, 25 ps in the Liberty).
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **7.714** (limit 1.0) over 134 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 691 | 208 | 5.147 | wire Metal1 0.24 um, 1.853 mA of 0.360 |
| rails and straps | 33 | 26 | 7.714 | rail Metal1 0.42 um, 3.240 mA of 0.420 |
| devices | 30 | 0 | 0.774 | XPEX11 rppd (w=2 um): 1.856 mA of 2.400 |
| the kit PCells' own metal and contacts (apart) | 345 | 38 | 3.774 | wire Metal1 0.24 um, 1.359 mA of 0.360 |

Sources: `cells/ecl_tsdff/` (schematic, model, bench); views in `lib/`.
