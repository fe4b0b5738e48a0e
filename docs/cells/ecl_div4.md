# ecl_div4

divide-by-4, two ecl_div2 toggle stages in cascade.

![ecl_div4](img/ecl_div4.png)

Size: 250 sites x 44 tracks (120 x 18.48 um, 2217.6 um2), 51 devices.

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
| C only | typ | 9.96 | 26.89 | 829 | 15.0 | 85.0 | 1.301 | pass |
| C only | wcs | 8.84 | 23.87 | 784 | 17.8 | 70.0 | 1.291 | pass |
| RC | slow | 8.37 | 22.6 | 777 | 24.4 | 50.0 | 1.249 | FAIL |
| RC | typ | 8.89 | 24.0 | 796 | 18.9 | 65.0 | 1.273 | FAIL |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_div4_wave](img/ecl_div4_wave.png)

## Liberty (typ, RC-extracted)

Input capacitance (each pin in its worse input state): CK 10.64 fF, CKN 10.17 fF.
Outputs: max_capacitance 30 fF per leg (the tables' largest load), max_transition 25 ps.

## Electromigration (DC current against the kit's limits)

Worst ratio **4.971** (limit 1.0) over 66 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 1384 | 357 | 4.971 | wire Metal1 0.24 um, 1.789 mA of 0.360 |
| rails and straps | 100 | 35 | 3.931 | rail Metal1 0.42 um, 1.651 mA of 0.420 |
| devices | 46 | 0 | 0.781 | XPEX3 rppd (w=1.2 um): 1.124 mA of 1.440 |
| the kit PCells' own metal and contacts (apart) | 531 | 50 | 3.638 | wire Metal1 0.24 um, 1.310 mA of 0.360 |

Sources: `cells/ecl_div4/` (schematic, model, bench); views in `lib/`.
