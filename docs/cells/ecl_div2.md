# ecl_div2

master-slave toggle divider; Q toggles at each rising edge of CK.

![ecl_div2](img/ecl_div2.png)

Size: 106 sites x 44 tracks (50.88 x 18.48 um, 940.3 um2), 22 devices.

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
| C only | typ | 4.05 | 10.94 | 853 | 5.8 | 95.0 | 1.449 | pass |
| C only | wcs | 3.57 | 9.64 | 803 | 6.7 | 80.0 | 1.448 | pass |
| RC | fast | 3.9 | 10.53 | 839 | 5.4 | 100.0 | 1.429 | pass |
| RC | fast_vh | 3.88 | 10.48 | 834 | 5.4 | 95.0 | 1.429 | pass |
| RC | fast_vl | 3.92 | 10.58 | 843 | 5.4 | 100.0 | 1.428 | pass |
| RC | slow | 3.29 | 8.88 | 774 | 8.8 | 55.0 | 1.401 | FAIL |
| RC | slow_vh | 3.32 | 8.96 | 780 | 8.7 | 55.0 | 1.401 | FAIL |
| RC | slow_vl | 3.25 | 8.78 | 766 | 8.8 | 55.0 | 1.401 | FAIL |
| RC | typ | 3.57 | 9.64 | 808 | 6.7 | 75.0 | 1.422 | FAIL |
| RC | typ_vh | 3.59 | 9.69 | 810 | 6.8 | 75.0 | 1.419 | FAIL |
| RC | typ_vl | 3.58 | 9.67 | 807 | 6.8 | 75.0 | 1.419 | FAIL |
| RC | wcs | 3.19 | 8.61 | 771 | 7.7 | 65.0 | 1.423 | FAIL |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_div2_wave](img/ecl_div2_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): CK 10.38 fF, CKN 10.03 fF.
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **5.275** (limit 1.0) over 66 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 490 | 156 | 4.968 | wire Metal1 0.24 um, 1.788 mA of 0.360 |
| rails and straps | 24 | 17 | 5.275 | rail Metal1 0.42 um, 2.216 mA of 0.420 |
| devices | 20 | 0 | 0.745 | XPEX7 rppd (w=2 um): 1.788 mA of 2.400 |
| the kit PCells' own metal and contacts (apart) | 230 | 22 | 3.636 | wire Metal1 0.24 um, 1.309 mA of 0.360 |

Sources: `cells/ecl_div2/` (schematic, model, bench); views in `lib/`.
