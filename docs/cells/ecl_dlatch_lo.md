# ecl_dlatch_lo

active-low D-latch, transparent while CK is low.

![ecl_dlatch_lo](img/ecl_dlatch_lo.png)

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
| C only | typ | 2.02 | 5.45 | 908 | 3.5 | - | 1.441 | pass |
| C only | wcs | 1.79 | 4.83 | 861 | 4.0 | - | 1.441 | pass |
| RC | fast | 2.11 | 5.7 | 939 | 3.2 | - | 1.423 | pass |
| RC | fast_vh | 2.1 | 5.67 | 934 | 3.2 | - | 1.423 | pass |
| RC | fast_vl | 2.12 | 5.72 | 944 | 3.2 | - | 1.422 | pass |
| RC | slow | 1.76 | 4.75 | 853 | 4.9 | - | 1.391 | pass |
| RC | slow_vh | 1.78 | 4.81 | 859 | 4.9 | - | 1.391 | pass |
| RC | slow_vl | 1.74 | 4.7 | 845 | 4.9 | - | 1.392 | pass |
| RC | typ | 1.91 | 5.16 | 903 | 3.9 | - | 1.412 | pass |
| RC | typ_vh | 1.93 | 5.21 | 906 | 3.9 | - | 1.41 | pass |
| RC | typ_vl | 1.92 | 5.18 | 903 | 3.9 | - | 1.409 | pass |
| RC | wcs | 1.7 | 4.59 | 856 | 4.4 | - | 1.416 | pass |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_dlatch_lo_wave](img/ecl_dlatch_lo_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): CK 4.59 fF, CKN 4.53 fF, D 4.83 fF, DN 4.83 fF.
Setup rise 3.25 ps, fall 2.5 ps; hold rise -1.75 ps, fall -1.0 ps (data and clock transition 10 ps, the worse of the clock histories; tables over 4, 10, 25 ps in the Liberty).
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **5.310** (limit 1.0) over 134 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 220 | 73 | 5.310 | wire Metal1 0.24 um, 1.912 mA of 0.360 |
| rails and straps | 15 | 10 | 3.108 | rail Metal1 0.42 um, 1.305 mA of 0.420 |
| devices | 10 | 0 | 0.798 | XPEX4 rppd (w=2 um): 1.915 mA of 2.400 |
| the kit PCells' own metal and contacts (apart) | 113 | 11 | 3.894 | wire Metal1 0.24 um, 1.402 mA of 0.360 |

Sources: `cells/ecl_dlatch_lo/` (schematic, model, bench); views in `lib/`.
