# ecl_div2_2

master-slave toggle divider; Q toggles at each rising edge of CK.

![ecl_div2_2](img/ecl_div2_2.png)

Size: 131 sites x 44 tracks (62.88 x 18.48 um, 1162.0 um2), 22 devices.

## Pins

| pin | kind | level |
|---|---|---|
| CK / CKN | differential pair | true / complement clock |
| Q / QN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| VBIAS | supply | -1.57 V, the tails' bias line (the bias reference) |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 8.11 | 21.9 | 846 | 5.5 | 105.0 | 1.456 | pass |
| C only | wcs | 7.16 | 19.33 | 800 | 6.4 | 85.0 | 1.459 | pass |
| RC | slow | 6.46 | 17.44 | 745 | 9.4 | 50.0 | 1.398 | FAIL |
| RC | typ | 7.1 | 19.17 | 792 | 7.2 | 70.0 | 1.418 | FAIL |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_div2_2_wave](img/ecl_div2_2_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): CK 19.44 fF, CKN 20.01 fF.
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **11.673** (limit 1.0) over 66 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 450 | 132 | 9.977 | wire Metal1 0.24 um, 3.592 mA of 0.360 |
| rails and straps | 24 | 18 | 11.673 | rail Metal1 0.42 um, 4.903 mA of 0.420 |
| devices | 20 | 0 | 0.750 | XPEX8 rppd (w=4 um): 3.599 mA of 4.800 |
| the kit PCells' own metal and contacts (apart) | 274 | 29 | 7.148 | wire Metal1 0.44 um, 3.145 mA of 0.440 |

Sources: `cells/ecl_div2_2/` (schematic, model, bench); views in `lib/`.
