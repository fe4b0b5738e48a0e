# ecl_demux14

1:4 DEMUX ("10Gbps Demultiplexer using SiGe HBT", section II.1, Fig. 1(c)).

![ecl_demux14](img/ecl_demux14.png)

Size: 1312 sites x 44 tracks (629.76 x 18.48 um, 11638.0 um2), 254 devices.

## Pins

| pin | kind | level |
|---|---|---|
| D / DN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| CK / CKN | differential pair | true / complement clock |
| Q1 / Q1N | differential pair | true / complement, 800 mVp-p differential at the CML level |
| Q2 / Q2N | differential pair | true / complement, 800 mVp-p differential at the CML level |
| Q3 / Q3N | differential pair | true / complement, 800 mVp-p differential at the CML level |
| Q4 / Q4N | differential pair | true / complement, 800 mVp-p differential at the CML level |
| CKD / CKDN | differential pair | true / complement clock |
| VBIAS | supply | -1.57 V, the tails' bias line (the bias reference) |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 82.0 | 221.4 | 427 | - | 60.0 | 1.343 | pass |
| C only | wcs | 72.39 | 195.45 | 388 | - | 60.0 | 1.335 | pass |
| RC | slow | 58.74 | 158.6 | 279 | - | - | 1.39 | FAIL |
| RC | typ | 71.36 | 192.67 | 377 | - | - | 1.317 | pass |

## Waveforms (ngspice on the extracted netlist)

Eye of Q1 (the channel with the lowest eye) at 60 Gb/s, the top rate at typ, C-only extraction (kpex):

![ecl_demux14_eye](img/ecl_demux14_eye.png)

Eye height against bit rate (typ, wcs):

![ecl_demux14_sweep](img/ecl_demux14_sweep.png)

## Electromigration (DC current against the kit's limits)

Worst ratio **21.285** (limit 1.0) over 134 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 6537 | 1611 | 21.285 | wire Metal1 0.24 um, 7.663 mA of 0.360 |
| rails and straps | 471 | 183 | 9.608 | rail Metal1 0.42 um, 4.036 mA of 0.420 |
| devices | 230 | 0 | 0.761 | XPEX7 npn13G2 Ic (Nx=1): 2.663 mA of 3.500 |
| the kit PCells' own metal and contacts (apart) | 2748 | 260 | 13.033 | wire Metal1 0.44 um, 5.735 mA of 0.440 |

Sources: `cells/ecl_demux14/` (schematic, model, bench); views in `lib/`.
