# ecl_demux12

1:2 DEMUX (paper Fig. 1a): MS_TFF halves the full-rate clock; MS_DFF (CH1 = Q1) and TS_DFF (CH2 = Q2) both update at the rising edge of the divided clock CKD (outputs through ecl_outbuf 50 ohm drivers): Q1 gets the bit present at that edge, Q2 the bit sampled half a divided period earlier (falling edge).

![ecl_demux12](img/ecl_demux12.png)

Size: 895 sites x 40 tracks (429.6 x 16.8 um, 7217.3 um2), 100 devices.

## Pins

| pin | kind | level |
|---|---|---|
| D / DN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| CK / CKN | differential pair | true / complement clock |
| Q1 / Q1N | differential pair | true / complement, 800 mVp-p differential at the CML level |
| Q2 / Q2N | differential pair | true / complement, 800 mVp-p differential at the CML level |
| CKD / CKDN | differential pair | true / complement clock |
| VBIAS | supply | -1.57 V, the tails' bias line (ecl_biasref) |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 34.97 | 94.42 | 404 | - | 80.0 | 1.329 | pass |
| C only | wcs | 30.91 | 83.46 | 370 | - | 65.0 | 1.326 | pass |
| RC | slow | 30.61 | 82.65 | 362 | - | 50.0 | 1.398 | pass |
| RC | typ | 30.56 | 82.51 | 350 | - | 55.0 | 1.414 | pass |

Sources: `cells/ecl_demux12/` (schematic, model, bench); views in `lib/`.
