# ecl_msdff

master-slave D flip-flop, Q takes D at the rising edge of CK.

![ecl_msdff](img/ecl_msdff.png)

Size: 106 sites x 44 tracks (50.88 x 18.48 um, 940.3 um2), 22 devices.

The kit's CMOS cell of the same function: sg13g2_dfrbp_1 (52.6 um2).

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
| C only | typ | 4.05 | 10.94 | 920 | 4.9 | - | 1.431 | pass |
| C only | wcs | 3.57 | 9.64 | 869 | 5.7 | - | 1.43 | pass |
| RC | slow | 3.39 | 9.15 | 868 | 7.8 | - | 1.391 | pass |
| RC | typ | 3.69 | 9.96 | 930 | 5.9 | - | 1.41 | pass |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_msdff_wave](img/ecl_msdff_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): CK 11.42 fF, CKN 11.92 fF, D 4.87 fF, DN 4.81 fF.
Setup rise 2.5 ps, fall 2.25 ps; hold rise -1.0 ps, fall 0.0 ps (data and clock transition 10 ps, the worse of the clock histories; tables over 4, 10, 25 ps in the Liberty).
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **5.687** (limit 1.0) over 134 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 468 | 143 | 5.256 | wire Metal1 0.24 um, 1.892 mA of 0.360 |
| rails and straps | 24 | 16 | 5.687 | rail Metal1 0.42 um, 2.389 mA of 0.420 |
| devices | 20 | 0 | 0.790 | XPEX8 rppd (w=2 um): 1.896 mA of 2.400 |
| the kit PCells' own metal and contacts (apart) | 230 | 21 | 3.854 | wire Metal1 0.24 um, 1.388 mA of 0.360 |

Sources: `cells/ecl_msdff/` (schematic, model, bench); views in `lib/`.
