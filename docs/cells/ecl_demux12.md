# ecl_demux12

1:2 DEMUX ("10Gbps Demultiplexer using SiGe HBT", section II.1, Fig. 1(a)): MS_TFF halves the full-rate clock; MS_DFF (CH1 = Q1) and TS_DFF (CH2 = Q2) both update at the rising edge of the divided clock CKD (outputs through ecl_outbuf 50 ohm drivers): Q1 gets the bit present at that edge, Q2 the bit sampled half a divided period earlier (falling edge).

![ecl_demux12](img/ecl_demux12.png)

Size: 524 sites x 44 tracks (251.52 x 18.48 um, 4648.1 um2), 100 devices.

## Pins

| pin | kind | level |
|---|---|---|
| D / DN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| CK / CKN | differential pair | true / complement clock |
| Q1 / Q1N | differential pair | true / complement, 800 mVp-p differential at the CML level |
| Q2 / Q2N | differential pair | true / complement, 800 mVp-p differential at the CML level |
| CKD / CKDN | differential pair | true / complement clock |
| VBIAS | supply | -1.57 V, the tails' bias line (the bias reference) |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 35.93 | 97.01 | 428 | - | 80.0 | 1.342 | pass |
| C only | wcs | 31.72 | 85.64 | 391 | - | 70.0 | 1.339 | pass |
| RC | slow | 28.65 | 77.36 | 349 | - | 50.0 | 1.389 | pass |
| RC | typ | 32.28 | 87.16 | 392 | - | 65.0 | 1.405 | pass |

## Waveforms (ngspice on the extracted netlist)

Eye of Q1 (the channel with the lowest eye) at 80 Gb/s, the top rate at typ, C-only extraction (kpex):

![ecl_demux12_eye](img/ecl_demux12_eye.png)

Eye height against bit rate (typ, wcs):

![ecl_demux12_sweep](img/ecl_demux12_sweep.png)

## Electromigration (DC current against the kit's limits)

Worst ratio **21.468** (limit 1.0) over 134 input and stored states at typ, slow, against SG13G2 Process Specification, section 2.15 "Maximum Current Densities" (11 years at 105 C) and the devices' own ratings (`make em`, flow/em_check.py).

| group | items | over the limit | worst ratio | worst item |
|---|---|---|---|---|
| own wiring (rails aside) | 2535 | 629 | 21.468 | wire Metal1 0.24 um, 7.728 mA of 0.360 |
| rails and straps | 197 | 79 | 9.005 | rail Metal1 0.42 um, 3.782 mA of 0.420 |
| devices | 90 | 0 | 0.779 | XPEX55 rppd (w=2 um): 1.871 mA of 2.400 |
| the kit PCells' own metal and contacts (apart) | 1090 | 106 | 13.144 | wire Metal1 0.44 um, 5.784 mA of 0.440 |

Sources: `cells/ecl_demux12/` (schematic, model, bench); views in `lib/`.
