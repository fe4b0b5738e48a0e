## Schematic / C-only / RC (typ and wcs, 27 C, VEE -2.7 V)

Resistances from build/rc/<cell>/rc.json (worst resistance between two ports of a net: device terminals and pins): tail E = the tail's emitter to its degeneration resistor; tail C = the tail's collector to the emitters of the pair above it; other E = the worst other net holding an npn emitter; rail = from where GND / VEE is fed (the cell's side edges; a composed cell's power straps too) to its farthest device terminal.

| cell | corner | swing mVpp sch / C / RC | I(VEE) mA sch / C / RC | t CK/D->Q ps sch / C / RC | max GHz or Gb/s sch / C / RC | worst VCE V sch / C / RC | wire R | tail E ohm | tail C ohm | other E ohm | rail GND / VEE ohm | worst ohm (net) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ecl_dlatch_lo | typ | - / 908 / 880 | - / 2.02 / 1.85 | - / 3.4 / 3.6 | - | - / 1.449 / 1.444 | 135 | 12.5 | 4.4 | 42.5 | 2.5 / 2.7 | 45.3 (QN) |
| ecl_dlatch_lo | wcs | - / 861 / 837 | - / 1.79 / 1.65 | - / 3.9 / 4.1 | - | - / 1.449 / 1.444 | 135 | 12.5 | 4.4 | 42.5 | 2.5 / 2.7 | 45.3 (QN) |
| ecl_dlatch_hi | typ | - / 899 / 892 | - / 2.02 / 1.84 | - / 4.9 / 5.4 | - | - / 1.43 / 1.431 | 131 | 13.0 | 4.4 | 39.6 | 2.9 / 2.3 | 45.7 (QN) |
| ecl_dlatch_hi | wcs | - / 852 / - | - / 1.79 / - | - / 5.7 / - | - | - / 1.431 / - | 131 | 13.0 | 4.4 | 39.6 | 2.9 / 2.3 | 45.7 (QN) |
| ecl_msdff | typ | - / 902 / 889 | - / 4.05 / 3.58 | - / 5.2 / 6.3 | - | - / 1.449 / 1.426 | 265 | 20.7 | 36.9 | 42.3 | 5.7 / 5.3 | 72.0 (pex_8) |
| ecl_msdff | wcs | - / 854 / - | - / 3.58 / - | - / 6.1 / - | - | - / 1.451 / - | 265 | 20.7 | 36.9 | 42.3 | 5.7 / 5.3 | 72.0 (pex_8) |
| ecl_tsdff | typ | - / 927 / 904 | - / 6.07 / 5.22 | - / 5.3 / 7.1 | - | - / 1.433 / 1.434 | 411 | 13.0 | 45.1 | 46.5 | 8.5 / 8.2 | 95.0 (CK) |
| ecl_tsdff | wcs | - / 879 / - | - / 5.36 / - | - / 6.1 / - | - | - / 1.433 / - | 411 | 13.0 | 45.1 | 46.5 | 8.5 / 8.2 | 95.0 (CK) |
| ecl_div2 | typ | - / 820 / 811 | - / 4.05 / 3.67 | - / 6.2 / 7.1 | - / 90.0 / 80.0 | - / 1.451 / 1.425 | 265 | 13.2 | 47.1 | 42.5 | 5.7 / 4.6 | 77.5 (QN) |
| ecl_div2 | wcs | - / 776 / 775 | - / 3.58 / 3.27 | - / 7.2 / 8.1 | - / 75.0 / 65.0 | - / 1.452 / 1.43 | 265 | 13.2 | 47.1 | 42.5 | 5.7 / 4.6 | 77.5 (QN) |
| ecl_spare_latch | typ | - / 401 / 387 | - / 2.02 / 1.83 | - | - | - / 1.449 / 1.489 | 142 | 35.7 | 35.7 | 13.0 | 16.1 / 2.3 | 64.7 (Q) |
| ecl_spare_latch | wcs | - / 382 / - | - / 1.78 / - | - | - | - / 1.487 / - | 142 | 35.7 | 35.7 | 13.0 | 16.1 / 2.3 | 64.7 (Q) |
| ecl_databuf | typ | - / 864 / 952 | - / 1.89 / 1.83 | - | - | - / 1.06 / 1.061 | 65 | - | - | 11.8 | 1.5 / 0.7 | 38.5 (Y) |
| ecl_databuf | wcs | - / 848 / 928 | - / 1.68 / 1.64 | - | - | - / 1.08 / 1.082 | 65 | - | - | 11.8 | 1.5 / 0.7 | 38.5 (Y) |
| ecl_clkbuf | typ | - / 753 / 760 | - / 1.89 / 1.82 | - | - | - / 1.261 / 1.253 | 86 | - | - | 23.4 | 22.2 / 1.5 | 42.8 (GND) |
| ecl_clkbuf | wcs | - / 779 / 785 | - / 1.68 / 1.62 | - | - | - / 1.284 / 1.276 | 86 | - | - | 23.4 | 22.2 / 1.5 | 42.8 (GND) |
| ecl_outbuf | typ | - / 404 / 369 | - / 8.11 / 7.17 | - | - | - / 1.061 / 1.066 | 249 | 2.9 | 2.7 | 8.0 | 2.8 / 3.0 | 21.3 (VBIAS) |
| ecl_outbuf | wcs | - / 370 / 341 | - / 7.16 / 6.41 | - | - | - / 1.073 / 1.075 | 249 | 2.9 | 2.7 | 8.0 | 2.8 / 3.0 | 21.3 (VBIAS) |
| ecl_biasref | typ | - | - / 2.03 / 1.81 | - | - | - / 0.924 / 0.915 | 39 | 12.8 | 25.1 | 13.1 | 9.9 / 0.7 | 25.1 (VBIAS) |
| ecl_biasref | wcs | - | - / 1.82 / 1.63 | - | - | - / 0.938 / 0.929 | 39 | 12.8 | 25.1 | 13.1 | 9.9 / 0.7 | 25.1 (VBIAS) |
| ecl_tap | typ | - | - | - | - | - | 1 | - | - | - | - / 0.0 | 0.0 (VEE) |
| ecl_tap | wcs | - | - | - | - | - | 1 | - | - | - | - / 0.0 | 0.0 (VEE) |
| ecl_fill | typ | - | - / 0.0 / 0.0 | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_fill | wcs | - | - / 0.0 / - | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_tiebias | typ | - | - | - | - | - | 4 | - | - | - | - / 0.1 | 18.4 (VBIAS) |
| ecl_tiebias | wcs | - | - | - | - | - | 4 | - | - | - | - / 0.1 | 18.4 (VBIAS) |
| ecl_decap | typ | - | - | - | - | - | 2 | - | - | - | 1.8 / 1.9 | 1.9 (VEE) |
| ecl_decap | wcs | - | - | - | - | - | 2 | - | - | - | 1.8 / 1.9 | 1.9 (VEE) |
| ecl_antenna | typ | - | - | - | - | - | 2 | - | - | - | - / 0.1 | 10.1 (A) |
| ecl_antenna | wcs | - | - | - | - | - | 2 | - | - | - | - / 0.1 | 10.1 (A) |
| ecl_fill2 | typ | - | - / 0.0 / 0.0 | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_fill2 | wcs | - | - / 0.0 / - | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_fill4 | typ | - | - / 0.0 / 0.0 | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_fill4 | wcs | - | - / 0.0 / - | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_fill8 | typ | - | - / 0.0 / 0.0 | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_fill8 | wcs | - | - / 0.0 / - | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_demux12 | typ | - / 404 / 350 | - / 34.97 / 30.56 | - | - / 80.0 / 55.0 | - / 1.329 / 1.414 | 1939 | 20.7 | 47.1 | 194.7 | 22.5 / 2.3 | 194.7 (CKD) |
| ecl_demux12 | wcs | - / 370 / - | - / 30.92 / - | - | - / 65.0 / - | - / 1.323 / - | 1939 | 20.7 | 47.1 | 194.7 | 22.5 / 2.3 | 194.7 (CKD) |
| ecl_div4 | typ | - / 814 / 801 | - / 9.96 / 9.14 | - / 16.1 / 19.7 | - / 80.0 / 70.0 | - / 1.287 / 1.261 | 703 | 13.2 | 47.1 | 86.6 | 22.5 / 1.7 | 120.7 (pex_5) |
| ecl_div4 | wcs | - / 778 / - | - / 8.84 / - | - / 18.9 / - | - / 70.0 / - | - / 1.278 / - | 703 | 13.2 | 47.1 | 86.6 | 22.5 / 1.7 | 120.7 (pex_5) |

## RC benches per corner

typ/wcs: 27 C, VEE -2.7 V, VBIAS ideal (sim/run.py as for the schematic); the others (sim/corners.py): fast = hbt_bcs/res_bcs/cap_bcs -40 C, slow = hbt_wcs/res_wcs/cap_wcs 125 C, typ_* 27 C; _vl / _vh = VEE -2.565 / -2.835 V (-2.7 V +- 5 %); VBIAS from the RC-extracted ecl_biasref.

| cell | corner | swing mVpp | I(VEE) mA | t CK/D->Q ps | max GHz or Gb/s | worst VCE V | verdict | CPU s |
|---|---|---|---|---|---|---|---|---|
| ecl_dlatch_lo | typ | 880 | 1.85 | 3.6 | - | 1.444 | PASS | 2 |
| ecl_dlatch_lo | wcs | 837 | 1.65 | 4.1 | - | 1.444 | PASS | 2 |
| ecl_dlatch_lo | fast | 852 | 1.92 | 2.9 | - | 1.455 | PASS | 2 |
| ecl_dlatch_lo | slow | 938 | 1.95 | 4.7 | - | 1.399 | PASS | 2 |
| ecl_dlatch_lo | fast_vl | 735 | 1.63 | 2.8 | - | 1.461 | PASS | 2 |
| ecl_dlatch_lo | fast_vh | 969 | 2.21 | 3.0 | - | 1.448 | PASS | 2 |
| ecl_dlatch_lo | slow_vl | 844 | 1.71 | 4.6 | - | 1.417 | PASS | 2 |
| ecl_dlatch_lo | slow_vh | 1025 | 2.19 | 4.9 | - | 1.369 | PASS | 2 |
| ecl_dlatch_lo | typ_vl | 782 | 1.64 | 3.5 | - | 1.448 | PASS | 2 |
| ecl_dlatch_lo | typ_vh | 997 | 2.16 | 3.7 | - | 1.431 | PASS | 2 |
| ecl_dlatch_hi | typ | 892 | 1.84 | 5.4 | - | 1.431 | PASS | 2 |
| ecl_dlatch_hi | slow | 969 | 1.94 | 7.1 | - | 1.409 | PASS | 2 |
| ecl_msdff | typ | 889 | 3.58 | 6.3 | - | 1.426 | PASS | 4 |
| ecl_msdff | slow | 948 | 3.76 | 8.3 | - | 1.389 | PASS | 6 |
| ecl_tsdff | typ | 904 | 5.22 | 7.1 | - | 1.434 | PASS | 10 |
| ecl_tsdff | slow | 946 | 5.45 | 9.0 | - | 1.411 | PASS | 13 |
| ecl_div2 | typ | 811 | 3.67 | 7.1 | 80.0 | 1.425 | PASS | 20 |
| ecl_div2 | wcs | 775 | 3.27 | 8.1 | 65.0 | 1.43 | FAIL div_fmax | 14 |
| ecl_div2 | fast | 787 | 3.8 | 5.8 | 100.0 | 1.438 | PASS | 28 |
| ecl_div2 | slow | 902 | 3.85 | 9.3 | 60.0 | 1.395 | FAIL div_fmax | 17 |
| ecl_div2 | fast_vl | 676 | 3.23 | 5.8 | 100.0 | 1.448 | PASS | 28 |
| ecl_div2 | fast_vh | 901 | 4.38 | 5.8 | 100.0 | 1.428 | PASS | 26 |
| ecl_div2 | slow_vl | 798 | 3.39 | 9.3 | 60.0 | 1.407 | FAIL div_fmax | 14 |
| ecl_div2 | slow_vh | 1003 | 4.32 | 9.4 | 60.0 | 1.383 | FAIL div_fmax | 16 |
| ecl_div2 | typ_vl | 719 | 3.25 | 7.2 | 75.0 | 1.434 | FAIL div_fmax | 17 |
| ecl_div2 | typ_vh | 944 | 4.28 | 7.2 | 80.0 | 1.411 | PASS | 18 |
| ecl_spare_latch | typ | 387 | 1.83 | - | - | 1.489 | PASS | 0 |
| ecl_spare_latch | slow | 437 | 1.93 | - | - | 1.356 | PASS | 0 |
| ecl_databuf | typ | 952 | 1.83 | - | - | 1.061 | PASS | 0 |
| ecl_databuf | wcs | 928 | 1.64 | - | - | 1.082 | PASS | 1 |
| ecl_databuf | slow | 964 | 1.85 | - | - | 1.001 | PASS | 1 |
| ecl_clkbuf | typ | 760 | 1.82 | - | - | 1.253 | PASS | 0 |
| ecl_clkbuf | wcs | 785 | 1.62 | - | - | 1.276 | PASS | 0 |
| ecl_clkbuf | fast | 736 | 1.82 | - | - | 1.277 | PASS | 0 |
| ecl_clkbuf | slow | 785 | 1.9 | - | - | 1.205 | PASS | 0 |
| ecl_clkbuf | fast_vl | 731 | 1.5 | - | - | 1.272 | PASS | 0 |
| ecl_clkbuf | fast_vh | 739 | 2.15 | - | - | 1.282 | PASS | 0 |
| ecl_clkbuf | slow_vl | 780 | 1.65 | - | - | 1.197 | PASS | 0 |
| ecl_clkbuf | slow_vh | 789 | 2.16 | - | - | 1.213 | PASS | 1 |
| ecl_clkbuf | typ_vl | 755 | 1.54 | - | - | 1.245 | PASS | 0 |
| ecl_clkbuf | typ_vh | 764 | 2.11 | - | - | 1.259 | PASS | 0 |
| ecl_outbuf | typ | 369 | 7.17 | - | - | 1.066 | PASS | 1 |
| ecl_outbuf | wcs | 341 | 6.41 | - | - | 1.075 | FAIL current | 1 |
| ecl_outbuf | fast | 367 | 7.39 | - | - | 1.105 | PASS | 1 |
| ecl_outbuf | slow | 396 | 7.48 | - | - | 0.997 | PASS | 2 |
| ecl_outbuf | fast_vl | 312 | 6.28 | - | - | 1.097 | FAIL current, swing_2x50 | 1 |
| ecl_outbuf | fast_vh | 423 | 8.51 | - | - | 1.112 | PASS | 1 |
| ecl_outbuf | slow_vl | 349 | 6.59 | - | - | 0.988 | FAIL current | 1 |
| ecl_outbuf | slow_vh | 443 | 8.37 | - | - | 1.004 | PASS | 1 |
| ecl_outbuf | typ_vl | 326 | 6.33 | - | - | 1.055 | FAIL current, swing_2x50 | 1 |
| ecl_outbuf | typ_vh | 429 | 8.32 | - | - | 1.072 | PASS | 1 |
| ecl_biasref | typ | - | 1.81 | - | - | 0.915 | PASS | 0 |
| ecl_biasref | wcs | - | 1.63 | - | - | 0.929 | PASS | 0 |
| ecl_biasref | fast | - | 1.82 | - | - | 0.943 | PASS | 0 |
| ecl_biasref | slow | - | 1.87 | - | - | 0.868 | PASS | 0 |
| ecl_biasref | fast_vl | - | 1.56 | - | - | 0.935 | FAIL vbias | 0 |
| ecl_biasref | fast_vh | - | 2.09 | - | - | 0.951 | FAIL vbias | 0 |
| ecl_biasref | slow_vl | - | 1.65 | - | - | 0.856 | FAIL vbias | 0 |
| ecl_biasref | slow_vh | - | 2.08 | - | - | 0.879 | FAIL vbias | 0 |
| ecl_biasref | typ_vl | - | 1.57 | - | - | 0.905 | FAIL vbias | 0 |
| ecl_biasref | typ_vh | - | 2.05 | - | - | 0.925 | FAIL vbias | 0 |
| ecl_tap | typ | - | - | - | - | - | PASS | 0 |
| ecl_tap | slow | - | - | - | - | - | PASS | 0 |
| ecl_fill | typ | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill | slow | - | 0.0 | - | - | - | PASS | 0 |
| ecl_tiebias | typ | - | - | - | - | - | PASS | 0 |
| ecl_tiebias | slow | - | - | - | - | - | PASS | 0 |
| ecl_decap | typ | - | - | - | - | - | PASS | 0 |
| ecl_decap | slow | - | - | - | - | - | PASS | 0 |
| ecl_antenna | typ | - | - | - | - | - | PASS | 0 |
| ecl_antenna | slow | - | - | - | - | - | FAIL antenna_reverse | 0 |
| ecl_fill2 | typ | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill2 | slow | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill4 | typ | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill4 | slow | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill8 | typ | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill8 | slow | - | 0.0 | - | - | - | PASS | 0 |
| ecl_demux12 | typ | 350 | 30.56 | - | 55.0 | 1.414 | PASS | 850 |
| ecl_demux12 | slow | 362 | 30.61 | - | 50.0 | 1.398 | PASS | 927 |
| ecl_div4 | typ | 801 | 9.14 | 19.7 | 70.0 | 1.261 | FAIL div_fmax | 157 |
| ecl_div4 | slow | 898 | 9.5 | 25.8 | 55.0 | 1.404 | FAIL div_fmax | 121 |

119 cell/corner pairs not run in this build (sampled).

Failed checks (RC):

- ecl_div2 wcs: div_fmax: max input 65 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 70 GHz: period error 46.7%, phase spread 0.085 T, swing 549 mVpp
- ecl_div2 slow: div_fmax: max input 60 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 65 GHz: period error 46.9%, phase spread 0.118 T, swing 627 mVpp
- ecl_div2 slow_vl: div_fmax: max input 60 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 65 GHz: period error 48.5%, phase spread 0.096 T, swing 523 mVpp
- ecl_div2 slow_vh: div_fmax: max input 60 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 65 GHz: period error 45.8%, phase spread 0.098 T, swing 723 mVpp
- ecl_div2 typ_vl: div_fmax: max input 75 GHz on the 40..200 step 5 GHz grid (required >= 80 GHz); first fail 80 GHz: period error 45.6%, phase spread 0.111 T, swing 526 mVpp
- ecl_outbuf wcs: current: I(VEE) 6.41 mA (stated 8.0 mA +- 15%)
- ecl_outbuf fast_vl: current: I(VEE) 6.28 mA (stated 8.0 mA +- 15%)
- ecl_outbuf fast_vl: swing_2x50: 312 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf slow_vl: current: I(VEE) 6.59 mA (stated 8.0 mA +- 15%)
- ecl_outbuf typ_vl: current: I(VEE) 6.33 mA (stated 8.0 mA +- 15%)
- ecl_outbuf typ_vl: swing_2x50: 326 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_biasref fast_vl: vbias: VBIAS -1.446 V (want -1.570 +- 0.050)
- ecl_biasref fast_vh: vbias: VBIAS -1.637 V (want -1.570 +- 0.050)
- ecl_biasref slow_vl: vbias: VBIAS -1.498 V (want -1.570 +- 0.050)
- ecl_biasref slow_vh: vbias: VBIAS -1.690 V (want -1.570 +- 0.050)
- ecl_biasref typ_vl: vbias: VBIAS -1.466 V (want -1.570 +- 0.050)
- ecl_biasref typ_vh: vbias: VBIAS -1.658 V (want -1.570 +- 0.050)
- ecl_antenna slow: antenna_reverse: A at GND (diode reverse 2.70 V): -1.79e-09 A (stated < 1 nA)
- ecl_div4 typ: div_fmax: max input 70 GHz on the 40..200 step 5 GHz grid (required >= 80 GHz); first fail 75 GHz: period error 50.0%, phase spread 0.000 T, swing 728 mVpp
- ecl_div4 slow: div_fmax: max input 55 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 60 GHz: period error 50.4%, phase spread 0.006 T, swing 768 mVpp
