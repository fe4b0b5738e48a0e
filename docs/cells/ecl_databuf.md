# ecl_databuf

non-inverting differential buffer, Y = A.

![ecl_databuf](img/ecl_databuf.png)

Size: 51 sites x 44 tracks (24.48 x 18.48 um, 452.4 um2), 9 devices.

The kit's CMOS cell of the same function: sg13g2_buf_1 (7.3 um2).

## Pins

| pin | kind | level |
|---|---|---|
| A / AN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| Y / YN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 1.89 | 5.1 | 853 | - | - | 1.06 | pass |
| C only | wcs | 1.68 | 4.54 | 837 | - | - | 1.079 | pass |
| RC | slow | 1.8 | 4.86 | 850 | - | - | 1.01 | pass |
| RC | typ | 1.78 | 4.81 | 817 | - | - | 1.071 | pass |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_databuf_wave](img/ecl_databuf_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): A 7.85 fF, AN 8.11 fF.
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **16.276** (limit 1.0) over 66 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 162 | 59 | 6.174 | Via1, 3 cut(s), 2.470 mA in one of 0.400 |
| rails and straps | 16 | 13 | 16.276 | rail Metal1 0.42 um, 6.836 mA of 0.420 |
| devices | 8 | 0 | 0.770 | XPEX9 rppd (w=8 um): 7.394 mA of 9.600 |
| the kit PCells' own metal and contacts (apart) | 79 | 10 | 8.767 | wire Metal1 0.30 um, 3.156 mA of 0.360 |

Sources: `cells/ecl_databuf/` (schematic, model, bench); views in `lib/`.
