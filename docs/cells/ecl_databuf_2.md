# ecl_databuf_2

non-inverting differential buffer, Y = A.

![ecl_databuf_2](img/ecl_databuf_2.png)

Size: 60 sites x 44 tracks (28.8 x 18.48 um, 532.2 um2), 9 devices.

The kit's CMOS cell of the same function: sg13g2_buf_2 (9.1 um2).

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
| C only | typ | 3.78 | 10.21 | 835 | - | - | 1.061 | pass |
| C only | wcs | 3.36 | 9.07 | 818 | - | - | 1.082 | pass |
| RC | slow | 3.38 | 9.13 | 815 | - | - | 1.017 | pass |
| RC | typ | 3.31 | 8.94 | 777 | - | - | 1.079 | pass |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_databuf_2_wave](img/ecl_databuf_2_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): A 12.49 fF, AN 12.61 fF.
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **18.138** (limit 1.0) over 66 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 142 | 51 | 9.708 | wire Metal1 0.24 um, 3.495 mA of 0.360 |
| rails and straps | 16 | 12 | 18.138 | rail Metal1 0.42 um, 7.618 mA of 0.420 |
| devices | 8 | 0 | 0.768 | XPEX9 rppd (w=8 um): 7.377 mA of 9.600 |
| the kit PCells' own metal and contacts (apart) | 87 | 11 | 8.747 | wire Metal1 0.30 um, 3.149 mA of 0.360 |

Sources: `cells/ecl_databuf_2/` (schematic, model, bench); views in `lib/`.
