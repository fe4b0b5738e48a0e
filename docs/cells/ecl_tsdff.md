# ecl_tsdff

tristage D flip-flop.

![ecl_tsdff](img/ecl_tsdff.png)

Size: 158 sites x 44 tracks (75.84 x 18.48 um, 1401.5 um2), 33 devices.

## Pins

| pin | kind | level |
|---|---|---|
| D / DN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| CK / CKN | differential pair | true / complement clock |
| Q / QN | differential pair | true / complement, 800 mVp-p differential at the CML level |
| VBIAS | supply | -1.57 V, the tails' bias line (the bias reference) |
| GND | supply | 0 V, the positive rail |
| VEE | supply | -2.7 V, the negative supply |

## Measured (ngspice on the extracted netlist)

| extraction | corner | I(VEE) mA | static power mW | swing mVp-p | delay ps | max GHz or Gb/s | worst VCE V | bench |
|---|---|---|---|---|---|---|---|---|
| C only | typ | 6.07 | 16.39 | 930 | 5.0 | - | 1.436 | pass |
| C only | wcs | 5.36 | 14.47 | 884 | 5.8 | - | 1.437 | pass |
| RC | slow | 5.01 | 13.53 | 861 | 8.3 | - | 1.404 | pass |
| RC | typ | 5.5 | 14.85 | 933 | 6.4 | - | 1.422 | pass |

## Waveforms (ngspice on the extracted netlist)

The typ bench's transient, C-only extraction (kpex):

![ecl_tsdff_wave](img/ecl_tsdff_wave.png)

## Liberty (typ)

Input capacitance: CK 10.23 fF, CKN 10.23 fF, D 2.6 fF, DN 2.6 fF.
Setup fall 2.73 ps, rise 2.15 ps; hold fall -1.95 ps, rise -1.95 ps.

Sources: `cells/ecl_tsdff/` (schematic, model, bench); views in `lib/`.
