## Schematic / C-only / RC (typ and wcs, 27 C, VEE -2.7 V)

Resistances from build/rc/<cell>/rc.json (worst resistance between two ports of a net: device terminals and pins): tail E = the tail's emitter to its degeneration resistor; tail C = the tail's collector to the emitters of the pair above it; other E = the worst other net holding an npn emitter.

| cell | corner | swing mVpp sch / C / RC | I(VEE) mA sch / C / RC | t CK/D->Q ps sch / C / RC | max GHz or Gb/s sch / C / RC | worst VCE V sch / C / RC | wire R | tail E ohm | tail C ohm | other E ohm | worst ohm (net) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ecl_dlatch_lo | typ | 902 / 908 / 880 | 2.02 / 2.02 / 1.85 | 3.0 / 3.4 / 3.6 | - | 1.462 / 1.449 / 1.444 | 140 | 12.5 | 4.4 | 42.5 | 45.3 (QN) |
| ecl_dlatch_lo | wcs | 859 / 861 / 837 | 1.79 / 1.79 / 1.65 | 3.5 / 3.9 / 4.1 | - | 1.462 / 1.449 / 1.444 | 140 | 12.5 | 4.4 | 42.5 | 45.3 (QN) |
| ecl_dlatch_hi | typ | 897 / 899 / 892 | 2.02 / 2.02 / 1.84 | 4.1 / 4.9 / 5.4 | - | 1.445 / 1.43 / 1.431 | 136 | 13.0 | 4.4 | 39.6 | 45.7 (QN) |
| ecl_dlatch_hi | wcs | 853 / 852 / 849 | 1.79 / 1.79 / 1.64 | 4.8 / 5.7 / 6.2 | - | 1.444 / 1.431 / 1.431 | 136 | 13.0 | 4.4 | 39.6 | 45.7 (QN) |
| ecl_msdff | typ | 900 / 902 / 889 | 4.05 / 4.05 / 3.58 | 4.3 / 5.2 / 6.3 | - | 1.463 / 1.449 / 1.421 | 273 | 20.7 | 36.9 | 42.3 | 72.0 (pex_8) |
| ecl_msdff | wcs | 853 / 854 / 844 | 3.58 / 3.58 / 3.2 | 5.1 / 6.1 / 7.3 | - | 1.463 / 1.451 / 1.426 | 273 | 20.7 | 36.9 | 42.3 | 72.0 (pex_8) |
| ecl_tsdff | typ | 912 / 927 / 904 | 6.07 / 6.07 / 5.22 | 4.3 / 5.3 / 7.1 | - | 1.445 / 1.433 / 1.434 | 421 | 13.0 | 45.1 | 46.5 | 95.0 (CK) |
| ecl_tsdff | wcs | 870 / 879 / 861 | 5.36 / 5.36 / 4.68 | 5.0 / 6.1 / 8.0 | - | 1.444 / 1.433 / 1.434 | 421 | 13.0 | 45.1 | 46.5 | 95.0 (CK) |
| ecl_div2 | typ | 816 / 820 / 811 | 4.05 / 4.05 / 3.67 | 4.9 / 6.2 / 7.1 | 120.0 / 90.0 / 80.0 | 1.465 / 1.451 / 1.425 | 273 | 13.2 | 47.1 | 42.5 | 77.5 (QN) |
| ecl_div2 | wcs | 776 / 776 / 775 | 3.58 / 3.58 / 3.27 | 5.8 / 7.2 / 8.1 | 100.0 / 75.0 / 65.0 | 1.465 / 1.452 / 1.43 | 273 | 13.2 | 47.1 | 42.5 | 77.5 (QN) |
| ecl_spare_latch | typ | 401 / 401 / 387 | 2.02 / 2.02 / 1.83 | - | - | 1.449 / 1.449 / 1.489 | 151 | 35.7 | 35.7 | 13.0 | 64.7 (Q) |
| ecl_spare_latch | wcs | 382 / 382 / 371 | 1.78 / 1.78 / 1.63 | - | - | 1.487 / 1.487 / 1.517 | 151 | 35.7 | 35.7 | 13.0 | 64.7 (Q) |
| ecl_databuf | typ | 820 / 846 / 950 | 1.89 / 1.89 / 1.79 | - | - | 1.06 / 1.06 / 1.085 | 69 | - | - | 25.4 | 42.4 (A) |
| ecl_databuf | wcs | 807 / 830 / 924 | 1.68 / 1.68 / 1.6 | - | - | 1.083 / 1.08 / 1.101 | 69 | - | - | 25.4 | 42.4 (A) |
| ecl_clkbuf | typ | 747 / 754 / 832 | 1.89 / 1.89 / 1.82 | - | - | 1.26 / 1.261 / 1.278 | 88 | - | - | 11.7 | 43.2 (GND) |
| ecl_clkbuf | wcs | 774 / 780 / 852 | 1.68 / 1.68 / 1.62 | - | - | 1.282 / 1.283 / 1.3 | 88 | - | - | 11.7 | 43.2 (GND) |
| ecl_outbuf | typ | 404 / 404 / 322 | 8.11 / 8.11 / 5.88 | - | - | 1.063 / 1.061 / 1.056 | 254 | 12.5 | 2.8 | 6.1 | 21.3 (VBIAS) |
| ecl_outbuf | wcs | 370 / 370 / 300 | 7.16 / 7.16 / 5.34 | - | - | 1.074 / 1.073 / 1.066 | 254 | 12.5 | 2.8 | 6.1 | 21.3 (VBIAS) |
| ecl_biasref | typ | - | 2.03 / 2.03 / 1.81 | - | - | 0.924 / 0.924 / 0.915 | 52 | 12.8 | 25.1 | 13.1 | 25.1 (VBIAS) |
| ecl_biasref | wcs | - | 1.82 / 1.82 / 1.63 | - | - | 0.938 / 0.938 / 0.929 | 52 | 12.8 | 25.1 | 13.1 | 25.1 (VBIAS) |
| ecl_tap | typ | - | - | - | - | - | 5 | - | - | - | 0.0 (VEE) |
| ecl_tap | wcs | - | - | - | - | - | 5 | - | - | - | 0.0 (VEE) |
| ecl_fill | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill | wcs | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_tiebias | typ | - | - | - | - | - | 9 | - | - | - | 18.4 (VBIAS) |
| ecl_tiebias | wcs | - | - | - | - | - | 9 | - | - | - | 18.4 (VBIAS) |
| ecl_decap | typ | - | - | - | - | - | 523 | - | - | - | 2.2 (VEE) |
| ecl_decap | wcs | - | - | - | - | - | 523 | - | - | - | 2.2 (VEE) |
| ecl_antenna | typ | - | - | - | - | - | 6 | - | - | - | 10.1 (A) |
| ecl_antenna | wcs | - | - | - | - | - | 6 | - | - | - | 10.1 (A) |
| ecl_fill2 | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill2 | wcs | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill4 | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill4 | wcs | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill8 | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill8 | wcs | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_demux12 | typ | 404 / 404 / 133 | 34.97 / 35.0 / 17.64 | - | 73.4 / 53.8 / 27.5 | 1.335 / 1.325 / 1.381 | 1552 | 20.7 | 47.1 | 192.5 | 192.5 (CKD) |
| ecl_demux12 | wcs | 369 / 370 / 132 | 30.9 / 30.94 / 16.35 | - | 62.5 / 45.0 / 23.1 | 1.336 / 1.324 / 1.395 | 1552 | 20.7 | 47.1 | 192.5 | 192.5 (CKD) |

## RC benches per corner

typ/wcs: 27 C, VEE -2.7 V, VBIAS ideal (sim/run.py as for the schematic); the others (sim/corners.py): fast = hbt_bcs/res_bcs/cap_bcs -40 C, slow = hbt_wcs/res_wcs/cap_wcs 125 C, typ_* 27 C; _vl / _vh = VEE -2.565 / -2.835 V (-2.7 V +- 5 %); VBIAS from the RC-extracted ecl_biasref.

| cell | corner | swing mVpp | I(VEE) mA | t CK/D->Q ps | max GHz or Gb/s | worst VCE V | verdict | CPU s |
|---|---|---|---|---|---|---|---|---|
| ecl_dlatch_lo | typ | 880 | 1.85 | 3.6 | - | 1.444 | PASS | 2 |
| ecl_dlatch_lo | wcs | 837 | 1.65 | 4.1 | - | 1.444 | PASS | 2 |
| ecl_dlatch_lo | fast | 852 | 1.92 | 2.9 | - | 1.455 | PASS | 2 |
| ecl_dlatch_lo | slow | 938 | 1.95 | 4.7 | - | 1.399 | PASS | 3 |
| ecl_dlatch_lo | fast_vl | 735 | 1.63 | 2.8 | - | 1.461 | PASS | 2 |
| ecl_dlatch_lo | fast_vh | 969 | 2.21 | 3.0 | - | 1.448 | PASS | 2 |
| ecl_dlatch_lo | slow_vl | 844 | 1.71 | 4.6 | - | 1.417 | PASS | 3 |
| ecl_dlatch_lo | slow_vh | 1025 | 2.19 | 4.9 | - | 1.369 | PASS | 3 |
| ecl_dlatch_lo | typ_vl | 782 | 1.64 | 3.5 | - | 1.448 | PASS | 2 |
| ecl_dlatch_lo | typ_vh | 997 | 2.16 | 3.7 | - | 1.431 | PASS | 3 |
| ecl_dlatch_hi | typ | 892 | 1.84 | 5.4 | - | 1.431 | PASS | 2 |
| ecl_dlatch_hi | wcs | 849 | 1.64 | 6.2 | - | 1.431 | PASS | 2 |
| ecl_dlatch_hi | fast | 872 | 1.91 | 4.3 | - | 1.439 | PASS | 2 |
| ecl_dlatch_hi | slow | 969 | 1.94 | 7.1 | - | 1.409 | PASS | 3 |
| ecl_dlatch_hi | fast_vl | 753 | 1.62 | 4.3 | - | 1.443 | PASS | 2 |
| ecl_dlatch_hi | fast_vh | 991 | 2.2 | 4.3 | - | 1.432 | PASS | 2 |
| ecl_dlatch_hi | slow_vl | 868 | 1.71 | 7.0 | - | 1.414 | PASS | 3 |
| ecl_dlatch_hi | slow_vh | 1057 | 2.18 | 7.2 | - | 1.403 | PASS | 3 |
| ecl_dlatch_hi | typ_vl | 796 | 1.63 | 5.4 | - | 1.433 | PASS | 2 |
| ecl_dlatch_hi | typ_vh | 1019 | 2.15 | 5.4 | - | 1.421 | PASS | 2 |
| ecl_msdff | typ | 889 | 3.58 | 6.3 | - | 1.421 | PASS | 4 |
| ecl_msdff | wcs | 844 | 3.2 | 7.3 | - | 1.426 | PASS | 4 |
| ecl_msdff | fast | 883 | 3.69 | 5.2 | - | 1.432 | PASS | 6 |
| ecl_msdff | slow | 947 | 3.76 | 8.3 | - | 1.391 | PASS | 6 |
| ecl_msdff | fast_vl | 767 | 3.14 | 5.1 | - | 1.443 | PASS | 5 |
| ecl_msdff | fast_vh | 996 | 4.25 | 5.1 | - | 1.424 | PASS | 6 |
| ecl_msdff | slow_vl | 856 | 3.31 | 8.3 | - | 1.402 | PASS | 6 |
| ecl_msdff | slow_vh | 1040 | 4.21 | 8.3 | - | 1.376 | PASS | 6 |
| ecl_msdff | typ_vl | 806 | 3.16 | 6.4 | - | 1.428 | PASS | 5 |
| ecl_msdff | typ_vh | 1017 | 4.17 | 6.4 | - | 1.406 | PASS | 5 |
| ecl_tsdff | typ | 904 | 5.22 | 7.1 | - | 1.434 | PASS | 12 |
| ecl_tsdff | wcs | 861 | 4.68 | 8.0 | - | 1.434 | PASS | 11 |
| ecl_tsdff | fast | 879 | 5.34 | 5.8 | - | 1.445 | PASS | 14 |
| ecl_tsdff | slow | 945 | 5.45 | 9.0 | - | 1.413 | PASS | 16 |
| ecl_tsdff | fast_vl | 760 | 4.55 | 5.8 | - | 1.448 | PASS | 16 |
| ecl_tsdff | fast_vh | 998 | 6.15 | 5.8 | - | 1.444 | PASS | 16 |
| ecl_tsdff | slow_vl | 849 | 4.8 | 9.0 | - | 1.412 | PASS | 16 |
| ecl_tsdff | slow_vh | 1040 | 6.1 | 9.1 | - | 1.406 | PASS | 17 |
| ecl_tsdff | typ_vl | 796 | 4.59 | 7.1 | - | 1.437 | PASS | 14 |
| ecl_tsdff | typ_vh | 1017 | 6.04 | 7.1 | - | 1.428 | PASS | 14 |
| ecl_div2 | typ | 811 | 3.67 | 7.1 | 80.0 | 1.425 | PASS | 21 |
| ecl_div2 | wcs | 775 | 3.27 | 8.1 | 65.0 | 1.43 | FAIL div_fmax | 20 |
| ecl_div2 | fast | 786 | 3.8 | 5.8 | 100.0 | 1.438 | PASS | 26 |
| ecl_div2 | slow | 902 | 3.85 | 9.3 | 60.0 | 1.395 | FAIL div_fmax | 26 |
| ecl_div2 | fast_vl | 675 | 3.23 | 5.8 | 100.0 | 1.448 | PASS | 27 |
| ecl_div2 | fast_vh | 901 | 4.38 | 5.8 | 105.0 | 1.428 | PASS | 30 |
| ecl_div2 | slow_vl | 798 | 3.39 | 9.3 | 60.0 | 1.407 | FAIL div_fmax | 27 |
| ecl_div2 | slow_vh | 1003 | 4.32 | 9.4 | 60.0 | 1.383 | FAIL div_fmax | 29 |
| ecl_div2 | typ_vl | 719 | 3.25 | 7.2 | 75.0 | 1.434 | FAIL div_fmax | 23 |
| ecl_div2 | typ_vh | 944 | 4.28 | 7.2 | 80.0 | 1.411 | PASS | 23 |
| ecl_spare_latch | typ | 387 | 1.83 | - | - | 1.489 | PASS | 0 |
| ecl_spare_latch | wcs | 371 | 1.63 | - | - | 1.517 | PASS | 0 |
| ecl_spare_latch | fast | 371 | 1.89 | - | - | 1.448 | PASS | 0 |
| ecl_spare_latch | slow | 437 | 1.93 | - | - | 1.356 | PASS | 0 |
| ecl_spare_latch | fast_vl | 316 | 1.61 | - | - | 1.419 | PASS | 0 |
| ecl_spare_latch | fast_vh | 427 | 2.17 | - | - | 1.471 | PASS | 0 |
| ecl_spare_latch | slow_vl | 386 | 1.7 | - | - | 1.375 | PASS | 0 |
| ecl_spare_latch | slow_vh | 489 | 2.16 | - | - | 1.339 | PASS | 0 |
| ecl_spare_latch | typ_vl | 343 | 1.62 | - | - | 1.46 | PASS | 0 |
| ecl_spare_latch | typ_vh | 451 | 2.13 | - | - | 1.462 | PASS | 0 |
| ecl_databuf | typ | 950 | 1.79 | - | - | 1.085 | FAIL termination | 1 |
| ecl_databuf | wcs | 924 | 1.6 | - | - | 1.101 | FAIL termination | 1 |
| ecl_databuf | fast | 914 | 1.83 | - | - | 1.118 | PASS | 1 |
| ecl_databuf | slow | 968 | 1.81 | - | - | 1.023 | FAIL termination | 1 |
| ecl_databuf | fast_vl | 799 | 1.57 | - | - | 1.111 | PASS | 1 |
| ecl_databuf | fast_vh | 1028 | 2.1 | - | - | 1.129 | PASS | 1 |
| ecl_databuf | slow_vl | 888 | 1.6 | - | - | 1.013 | FAIL termination | 1 |
| ecl_databuf | slow_vh | 1060 | 2.02 | - | - | 1.03 | FAIL termination | 1 |
| ecl_databuf | typ_vl | 846 | 1.55 | - | - | 1.076 | FAIL termination | 1 |
| ecl_databuf | typ_vh | 1047 | 2.03 | - | - | 1.094 | FAIL termination | 1 |
| ecl_clkbuf | typ | 832 | 1.82 | - | - | 1.278 | FAIL termination | 1 |
| ecl_clkbuf | wcs | 852 | 1.62 | - | - | 1.3 | FAIL termination | 1 |
| ecl_clkbuf | fast | 814 | 1.82 | - | - | 1.306 | PASS | 1 |
| ecl_clkbuf | slow | 852 | 1.9 | - | - | 1.228 | FAIL termination | 1 |
| ecl_clkbuf | fast_vl | 807 | 1.49 | - | - | 1.3 | PASS | 1 |
| ecl_clkbuf | fast_vh | 818 | 2.15 | - | - | 1.31 | PASS | 1 |
| ecl_clkbuf | slow_vl | 846 | 1.64 | - | - | 1.219 | FAIL termination | 1 |
| ecl_clkbuf | slow_vh | 856 | 2.16 | - | - | 1.236 | FAIL termination | 1 |
| ecl_clkbuf | typ_vl | 826 | 1.53 | - | - | 1.271 | FAIL termination | 1 |
| ecl_clkbuf | typ_vh | 836 | 2.11 | - | - | 1.284 | FAIL termination | 1 |
| ecl_outbuf | typ | 322 | 5.88 | - | - | 1.056 | FAIL current, swing_2x50 | 1 |
| ecl_outbuf | wcs | 300 | 5.34 | - | - | 1.066 | FAIL current, swing_2x50 | 1 |
| ecl_outbuf | fast | 317 | 5.95 | - | - | 1.096 | FAIL current, swing_2x50 | 1 |
| ecl_outbuf | slow | 350 | 6.25 | - | - | 0.987 | FAIL current | 2 |
| ecl_outbuf | fast_vl | 271 | 5.08 | - | - | 1.09 | FAIL current, swing_2x50 | 1 |
| ecl_outbuf | fast_vh | 364 | 6.83 | - | - | 1.101 | PASS | 1 |
| ecl_outbuf | slow_vl | 310 | 5.53 | - | - | 0.978 | FAIL current, swing_2x50 | 2 |
| ecl_outbuf | slow_vh | 391 | 6.98 | - | - | 0.994 | PASS | 2 |
| ecl_outbuf | typ_vl | 286 | 5.21 | - | - | 1.046 | FAIL current, swing_2x50 | 1 |
| ecl_outbuf | typ_vh | 373 | 6.81 | - | - | 1.06 | PASS | 1 |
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
| ecl_tap | wcs | - | - | - | - | - | PASS | 0 |
| ecl_tap | fast | - | - | - | - | - | PASS | 0 |
| ecl_tap | slow | - | - | - | - | - | PASS | 0 |
| ecl_tap | fast_vl | - | - | - | - | - | PASS | 0 |
| ecl_tap | fast_vh | - | - | - | - | - | PASS | 0 |
| ecl_tap | slow_vl | - | - | - | - | - | PASS | 0 |
| ecl_tap | slow_vh | - | - | - | - | - | PASS | 0 |
| ecl_tap | typ_vl | - | - | - | - | - | PASS | 0 |
| ecl_tap | typ_vh | - | - | - | - | - | PASS | 0 |
| ecl_fill | typ | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill | wcs | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill | fast | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill | slow | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill | fast_vl | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill | fast_vh | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill | slow_vl | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill | slow_vh | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill | typ_vl | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill | typ_vh | - | 0.0 | - | - | - | PASS | 0 |
| ecl_tiebias | typ | - | - | - | - | - | PASS | 0 |
| ecl_tiebias | wcs | - | - | - | - | - | PASS | 0 |
| ecl_tiebias | fast | - | - | - | - | - | PASS | 0 |
| ecl_tiebias | slow | - | - | - | - | - | PASS | 0 |
| ecl_tiebias | fast_vl | - | - | - | - | - | PASS | 0 |
| ecl_tiebias | fast_vh | - | - | - | - | - | PASS | 0 |
| ecl_tiebias | slow_vl | - | - | - | - | - | PASS | 0 |
| ecl_tiebias | slow_vh | - | - | - | - | - | PASS | 0 |
| ecl_tiebias | typ_vl | - | - | - | - | - | PASS | 0 |
| ecl_tiebias | typ_vh | - | - | - | - | - | PASS | 0 |
| ecl_decap | typ | - | - | - | - | - | PASS | 0 |
| ecl_decap | wcs | - | - | - | - | - | PASS | 0 |
| ecl_decap | fast | - | - | - | - | - | PASS | 0 |
| ecl_decap | slow | - | - | - | - | - | PASS | 0 |
| ecl_decap | fast_vl | - | - | - | - | - | PASS | 0 |
| ecl_decap | fast_vh | - | - | - | - | - | PASS | 0 |
| ecl_decap | slow_vl | - | - | - | - | - | PASS | 0 |
| ecl_decap | slow_vh | - | - | - | - | - | PASS | 0 |
| ecl_decap | typ_vl | - | - | - | - | - | PASS | 0 |
| ecl_decap | typ_vh | - | - | - | - | - | PASS | 0 |
| ecl_antenna | typ | - | - | - | - | - | PASS | 0 |
| ecl_antenna | wcs | - | - | - | - | - | PASS | 0 |
| ecl_antenna | fast | - | - | - | - | - | PASS | 0 |
| ecl_antenna | slow | - | - | - | - | - | FAIL antenna_reverse | 0 |
| ecl_antenna | fast_vl | - | - | - | - | - | PASS | 0 |
| ecl_antenna | fast_vh | - | - | - | - | - | PASS | 0 |
| ecl_antenna | slow_vl | - | - | - | - | - | FAIL antenna_reverse | 0 |
| ecl_antenna | slow_vh | - | - | - | - | - | FAIL antenna_reverse | 0 |
| ecl_antenna | typ_vl | - | - | - | - | - | PASS | 0 |
| ecl_antenna | typ_vh | - | - | - | - | - | PASS | 0 |
| ecl_fill2 | typ | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill2 | wcs | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill2 | fast | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill2 | slow | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill2 | fast_vl | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill2 | fast_vh | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill2 | slow_vl | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill2 | slow_vh | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill2 | typ_vl | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill2 | typ_vh | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill4 | typ | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill4 | wcs | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill4 | fast | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill4 | slow | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill4 | fast_vl | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill4 | fast_vh | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill4 | slow_vl | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill4 | slow_vh | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill4 | typ_vl | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill4 | typ_vh | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill8 | typ | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill8 | wcs | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill8 | fast | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill8 | slow | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill8 | fast_vl | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill8 | fast_vh | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill8 | slow_vl | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill8 | slow_vh | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill8 | typ_vl | - | 0.0 | - | - | - | PASS | 0 |
| ecl_fill8 | typ_vh | - | 0.0 | - | - | - | PASS | 0 |
| ecl_demux12 | typ | 133 | 17.64 | - | 27.5 | 1.381 | FAIL swing_2x50 | 254 |
| ecl_demux12 | wcs | 132 | 16.35 | - | 23.1 | 1.395 | FAIL swing_2x50 | 255 |
| ecl_demux12 | fast | 125 | 17.15 | - | 36.2 | 1.234 | FAIL swing_2x50 | 482 |
| ecl_demux12 | slow | 154 | 18.5 | - | 20.9 | 1.368 | FAIL swing_2x50 | 262 |
| ecl_demux12 | fast_vl | 109 | 14.74 | - | 31.9 | 1.398 | FAIL swing_2x50 | 301 |
| ecl_demux12 | fast_vh | 141 | 19.6 | - | 34.1 | 1.394 | FAIL swing_2x50 | 268 |
| ecl_demux12 | slow_vl | 136 | 16.44 | - | 20.9 | 1.377 | FAIL swing_2x50 | 297 |
| ecl_demux12 | slow_vh | 172 | 20.57 | - | 23.1 | 1.365 | FAIL swing_2x50 | 257 |
| ecl_demux12 | typ_vl | 123 | 15.37 | - | 25.3 | 1.396 | FAIL swing_2x50 | 263 |
| ecl_demux12 | typ_vh | 157 | 19.88 | - | 29.7 | 1.24 | FAIL swing_2x50 | 432 |

Failed checks (RC):

- ecl_div2 wcs: div_fmax: max input 65.0 GHz (required >= 70 GHz)
- ecl_div2 slow: div_fmax: max input 60.0 GHz (required >= 70 GHz)
- ecl_div2 slow_vl: div_fmax: max input 60.0 GHz (required >= 70 GHz)
- ecl_div2 slow_vh: div_fmax: max input 60.0 GHz (required >= 70 GHz)
- ecl_div2 typ_vl: div_fmax: max input 75.0 GHz (required >= 80 GHz)
- ecl_databuf typ: termination: A swing 445 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_databuf wcs: termination: A swing 458 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_databuf slow: termination: A swing 457 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_databuf slow_vl: termination: A swing 457 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_databuf slow_vh: termination: A swing 456 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_databuf typ_vl: termination: A swing 445 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_databuf typ_vh: termination: A swing 445 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_clkbuf typ: termination: A swing 445 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_clkbuf wcs: termination: A swing 457 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_clkbuf slow: termination: A swing 458 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_clkbuf slow_vl: termination: A swing 458 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_clkbuf slow_vh: termination: A swing 458 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_clkbuf typ_vl: termination: A swing 445 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_clkbuf typ_vh: termination: A swing 445 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_outbuf typ: current: I(VEE) 5.88 mA (stated 8.0 mA +- 15%)
- ecl_outbuf typ: swing_2x50: 322 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf wcs: current: I(VEE) 5.34 mA (stated 8.0 mA +- 15%)
- ecl_outbuf wcs: swing_2x50: 300 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf fast: current: I(VEE) 5.95 mA (stated 8.0 mA +- 15%)
- ecl_outbuf fast: swing_2x50: 317 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf slow: current: I(VEE) 6.25 mA (stated 8.0 mA +- 15%)
- ecl_outbuf fast_vl: current: I(VEE) 5.08 mA (stated 8.0 mA +- 15%)
- ecl_outbuf fast_vl: swing_2x50: 271 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf slow_vl: current: I(VEE) 5.53 mA (stated 8.0 mA +- 15%)
- ecl_outbuf slow_vl: swing_2x50: 310 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf typ_vl: current: I(VEE) 5.21 mA (stated 8.0 mA +- 15%)
- ecl_outbuf typ_vl: swing_2x50: 286 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_biasref fast_vl: vbias: VBIAS -1.446 V (want -1.570 +- 0.050)
- ecl_biasref fast_vh: vbias: VBIAS -1.637 V (want -1.570 +- 0.050)
- ecl_biasref slow_vl: vbias: VBIAS -1.498 V (want -1.570 +- 0.050)
- ecl_biasref slow_vh: vbias: VBIAS -1.690 V (want -1.570 +- 0.050)
- ecl_biasref typ_vl: vbias: VBIAS -1.466 V (want -1.570 +- 0.050)
- ecl_biasref typ_vh: vbias: VBIAS -1.658 V (want -1.570 +- 0.050)
- ecl_antenna slow: antenna_reverse: A at GND (diode reverse 2.70 V): -1.79e-09 A (stated < 1 nA)
- ecl_antenna slow_vl: antenna_reverse: A at GND (diode reverse 2.56 V): -1.65e-09 A (stated < 1 nA)
- ecl_antenna slow_vh: antenna_reverse: A at GND (diode reverse 2.83 V): -1.94e-09 A (stated < 1 nA)
- ecl_demux12 typ: swing_2x50: 133 / 234 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_demux12 wcs: swing_2x50: 132 / 223 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_demux12 fast: swing_2x50: 125 / 228 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_demux12 slow: swing_2x50: 154 / 255 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_demux12 fast_vl: swing_2x50: 109 / 195 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_demux12 fast_vh: swing_2x50: 141 / 260 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_demux12 slow_vl: swing_2x50: 136 / 223 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_demux12 slow_vh: swing_2x50: 172 / 286 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_demux12 typ_vl: swing_2x50: 123 / 210 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_demux12 typ_vh: swing_2x50: 157 / 274 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
