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

Sources: `cells/ecl_demux14/` (schematic, model, bench); views in `lib/`.
