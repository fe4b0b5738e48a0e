# ecl_dlatch_hi_2

active-high D-latch, transparent while CK is high.

![ecl_dlatch_hi_2](img/ecl_dlatch_hi_2.png)

Size: 67 sites x 44 tracks (32.16 x 18.48 um, 594.3 um2), 11 devices.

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
| C only | typ | 4.06 | 10.96 | 911 | 4.5 | - | 1.425 | pass |
| C only | wcs | 3.58 | 9.67 | 865 | 5.2 | - | 1.428 | pass |
| RC | slow | 3.35 | 9.05 | 821 | 7.1 | - | 1.384 | pass |
| RC | typ | 3.64 | 9.83 | 846 | 5.4 | - | 1.398 | pass |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_dlatch_hi_2_wave](img/ecl_dlatch_hi_2_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): CK 8.89 fF, CKN 8.87 fF, D 9.5 fF, DN 9.5 fF.
Setup rise 0.75 ps, fall 3.5 ps; hold rise 1.0 ps, fall -2.0 ps (data and clock transition 10 ps, the worse of the clock histories; tables over 4, 10, 25 ps in the Liberty).
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **10.106** (limit 1.0) over 134 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 207 | 70 | 10.106 | wire Metal1 0.24 um, 3.638 mA of 0.360 |
| rails and straps | 15 | 10 | 5.957 | rail Metal1 0.42 um, 2.502 mA of 0.420 |
| devices | 10 | 0 | 0.759 | XPEX4 rppd (w=4 um): 3.645 mA of 4.800 |
| the kit PCells' own metal and contacts (apart) | 144 | 13 | 7.254 | wire Metal1 0.44 um, 3.192 mA of 0.440 |

Sources: `cells/ecl_dlatch_hi_2/` (schematic, model, bench); views in `lib/`.
