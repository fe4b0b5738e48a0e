# ecl_dlatch_hi

active-high D-latch, transparent while CK is high.

![ecl_dlatch_hi](img/ecl_dlatch_hi.png)

Size: 54 sites x 44 tracks (25.92 x 18.48 um, 479.0 um2), 11 devices.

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
| C only | typ | 2.02 | 5.45 | 906 | 4.7 | - | 1.436 | pass |
| C only | wcs | 1.79 | 4.83 | 862 | 5.5 | - | 1.436 | pass |
| RC | slow | 1.76 | 4.75 | 885 | 7.1 | - | 1.401 | pass |
| RC | typ | 1.92 | 5.18 | 935 | 5.5 | - | 1.419 | pass |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_dlatch_hi_wave](img/ecl_dlatch_hi_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): CK 4.61 fF, CKN 4.52 fF, D 4.99 fF, DN 4.83 fF.
Setup rise 2.75 ps, fall 3.0 ps; hold rise -1.25 ps, fall -1.25 ps (data and clock transition 10 ps, the worse of the clock histories; tables over 4, 10, 25 ps in the Liberty).
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **5.318** (limit 1.0) over 134 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 221 | 70 | 5.318 | wire Metal1 0.24 um, 1.914 mA of 0.360 |
| rails and straps | 15 | 9 | 3.446 | rail Metal1 0.42 um, 1.447 mA of 0.420 |
| devices | 10 | 0 | 0.799 | XPEX4 rppd (w=2 um): 1.918 mA of 2.400 |
| the kit PCells' own metal and contacts (apart) | 112 | 10 | 3.900 | wire Metal1 0.24 um, 1.404 mA of 0.360 |

Sources: `cells/ecl_dlatch_hi/` (schematic, model, bench); views in `lib/`.
