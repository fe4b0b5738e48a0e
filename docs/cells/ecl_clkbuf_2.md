# ecl_clkbuf_2

non-inverting differential buffer, Y = A.

![ecl_clkbuf_2](img/ecl_clkbuf_2.png)

Size: 49 sites x 44 tracks (23.52 x 18.48 um, 434.6 um2), 9 devices.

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
| C only | typ | 3.78 | 10.21 | 753 | - | - | 1.26 | pass |
| C only | wcs | 3.34 | 9.02 | 780 | - | - | 1.283 | pass |
| RC | slow | 3.64 | 9.83 | 800 | - | - | 1.189 | pass |
| RC | typ | 3.47 | 9.37 | 777 | - | - | 1.237 | pass |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_clkbuf_2_wave](img/ecl_clkbuf_2_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): A 8.32 fF, AN 7.93 fF.
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **18.804** (limit 1.0) over 66 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 186 | 80 | 6.213 | wire Metal1 0.24 um, 2.237 mA of 0.360 |
| rails and straps | 16 | 11 | 18.804 | rail Metal1 0.42 um, 7.898 mA of 0.420 |
| devices | 8 | 0 | 0.777 | XPEX2 rppd (w=2.4 um): 2.237 mA of 2.880 |
| the kit PCells' own metal and contacts (apart) | 103 | 10 | 8.743 | wire Metal1 0.30 um, 3.148 mA of 0.360 |

Sources: `cells/ecl_clkbuf_2/` (schematic, model, bench); views in `lib/`.
