# ecl_clkbuf

non-inverting differential buffer, Y = A.

![ecl_clkbuf](img/ecl_clkbuf.png)

Size: 38 sites x 44 tracks (18.24 x 18.48 um, 337.1 um2), 9 devices.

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
| C only | typ | 1.89 | 5.1 | 753 | - | - | 1.261 | pass |
| C only | wcs | 1.68 | 4.54 | 779 | - | - | 1.284 | pass |
| RC | fast | 1.78 | 4.81 | 757 | - | - | 1.28 | pass |
| RC | fast_vh | 2.09 | 5.64 | 761 | - | - | 1.285 | pass |
| RC | fast_vl | 1.47 | 3.97 | 752 | - | - | 1.275 | pass |
| RC | slow | 1.86 | 5.02 | 804 | - | - | 1.207 | pass |
| RC | slow_vh | 2.11 | 5.7 | 808 | - | - | 1.214 | pass |
| RC | slow_vl | 1.61 | 4.35 | 799 | - | - | 1.198 | pass |
| RC | typ | 1.78 | 4.81 | 781 | - | - | 1.255 | pass |
| RC | typ_vh | 2.06 | 5.56 | 785 | - | - | 1.261 | pass |
| RC | typ_vl | 1.5 | 4.05 | 775 | - | - | 1.248 | pass |
| RC | wcs | 1.59 | 4.29 | 805 | - | - | 1.278 | pass |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_clkbuf_wave](img/ecl_clkbuf_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): A 5.51 fF, AN 5.48 fF.
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **15.518** (limit 1.0) over 66 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 200 | 49 | 6.186 | Via1, 3 cut(s), 2.474 mA in one of 0.400 |
| rails and straps | 14 | 11 | 15.518 | rail Metal1 0.42 um, 6.518 mA of 0.420 |
| devices | 8 | 0 | 0.787 | XPEX2 rppd (w=1.2 um): 1.134 mA of 1.440 |
| the kit PCells' own metal and contacts (apart) | 88 | 10 | 8.783 | wire Metal1 0.30 um, 3.162 mA of 0.360 |

Sources: `cells/ecl_clkbuf/` (schematic, model, bench); views in `lib/`.
