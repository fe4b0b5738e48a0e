# ecl_msdff_2

master-slave D flip-flop, Q takes D at the rising edge of CK.

![ecl_msdff_2](img/ecl_msdff_2.png)

Size: 131 sites x 44 tracks (62.88 x 18.48 um, 1162.0 um2), 22 devices.

The kit's CMOS cell of the same function: sg13g2_dfrbp_2 (54.4 um2).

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
| C only | typ | 8.11 | 21.9 | 912 | 4.7 | - | 1.45 | pass |
| C only | wcs | 7.16 | 19.33 | 865 | 5.5 | - | 1.453 | pass |
| RC | slow | 6.39 | 17.25 | 782 | 8.4 | - | 1.377 | pass |
| RC | typ | 7.01 | 18.93 | 830 | 6.3 | - | 1.4 | pass |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_msdff_2_wave](img/ecl_msdff_2_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): CK 18.1 fF, CKN 20.86 fF, D 9.47 fF, DN 9.64 fF.
Setup rise 3.0 ps, fall 2.5 ps; hold rise -0.75 ps, fall -0.25 ps (data and clock transition 10 ps, the worse of the clock histories; tables over 4, 10, 25 ps in the Liberty).
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **10.471** (limit 1.0) over 134 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 442 | 133 | 9.729 | wire Metal1 0.24 um, 3.502 mA of 0.360 |
| rails and straps | 24 | 17 | 10.471 | rail Metal1 0.42 um, 4.398 mA of 0.420 |
| devices | 20 | 0 | 0.731 | XPEX7 rppd (w=4 um): 3.509 mA of 4.800 |
| the kit PCells' own metal and contacts (apart) | 274 | 30 | 6.959 | wire Metal1 0.44 um, 3.062 mA of 0.440 |

Sources: `cells/ecl_msdff_2/` (schematic, model, bench); views in `lib/`.
