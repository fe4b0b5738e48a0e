## Schematic / C-only / RC (typ and wcs, 27 C, VEE -2.7 V)

Resistances from build/rc/<cell>/rc.json (worst resistance between two ports of a net: device terminals and pins): tail E = the tail's emitter to its degeneration resistor; tail C = the tail's collector to the emitters of the pair above it; other E = the worst other net holding an npn emitter.

| cell | corner | swing mVpp sch / C / RC | I(VEE) mA sch / C / RC | t CK/D->Q ps sch / C / RC | max GHz or Gb/s sch / C / RC | worst VCE V sch / C / RC | wire R | tail E ohm | tail C ohm | other E ohm | worst ohm (net) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ecl_dlatch_lo | typ | 902 / 908 / 880 | 2.02 / 2.02 / 1.85 | 3.0 / 3.4 / 3.6 | - | 1.462 / 1.449 / 1.444 | 140 | 12.5 | 4.4 | 42.5 | 45.3 (QN) |
| ecl_dlatch_lo | wcs | 859 / 861 / 837 | 1.79 / 1.79 / 1.65 | 3.5 / 3.9 / 4.1 | - | 1.462 / 1.449 / 1.444 | 140 | 12.5 | 4.4 | 42.5 | 45.3 (QN) |
| ecl_dlatch_hi | typ | 897 / 899 / 892 | 2.02 / 2.02 / 1.84 | 4.1 / 4.9 / 5.4 | - | 1.445 / 1.43 / 1.431 | 136 | 13.0 | 4.4 | 39.6 | 45.7 (QN) |
| ecl_dlatch_hi | wcs | 853 / 852 / - | 1.79 / 1.79 / - | 4.8 / 5.7 / - | - | 1.444 / 1.431 / - | 136 | 13.0 | 4.4 | 39.6 | 45.7 (QN) |
| ecl_msdff | typ | 900 / 902 / 889 | 4.05 / 4.05 / 3.58 | 4.3 / 5.2 / 6.3 | - | 1.463 / 1.449 / 1.421 | 273 | 20.7 | 36.9 | 42.3 | 72.0 (pex_8) |
| ecl_msdff | wcs | 853 / 854 / - | 3.58 / 3.58 / - | 5.1 / 6.1 / - | - | 1.463 / 1.451 / - | 273 | 20.7 | 36.9 | 42.3 | 72.0 (pex_8) |
| ecl_tsdff | typ | 912 / 927 / 904 | 6.07 / 6.07 / 5.22 | 4.3 / 5.3 / 7.1 | - | 1.445 / 1.433 / 1.434 | 421 | 13.0 | 45.1 | 46.5 | 95.0 (CK) |
| ecl_tsdff | wcs | 870 / 879 / - | 5.36 / 5.36 / - | 5.0 / 6.1 / - | - | 1.444 / 1.433 / - | 421 | 13.0 | 45.1 | 46.5 | 95.0 (CK) |
| ecl_div2 | typ | 816 / 820 / 811 | 4.05 / 4.05 / 3.67 | 4.9 / 6.2 / 7.1 | 120.0 / 90.0 / 80.0 | 1.465 / 1.451 / 1.425 | 273 | 13.2 | 47.1 | 42.5 | 77.5 (QN) |
| ecl_div2 | wcs | 776 / 776 / 775 | 3.58 / 3.58 / 3.27 | 5.8 / 7.2 / 8.1 | 100.0 / 75.0 / 65.0 | 1.465 / 1.452 / 1.43 | 273 | 13.2 | 47.1 | 42.5 | 77.5 (QN) |
| ecl_spare_latch | typ | 401 / 401 / 387 | 2.02 / 2.02 / 1.83 | - | - | 1.449 / 1.449 / 1.489 | 151 | 35.7 | 35.7 | 13.0 | 64.7 (Q) |
| ecl_spare_latch | wcs | 382 / 382 / - | 1.78 / 1.78 / - | - | - | 1.487 / 1.487 / - | 151 | 35.7 | 35.7 | 13.0 | 64.7 (Q) |
| ecl_databuf | typ | 820 / 846 / 950 | 1.89 / 1.89 / 1.79 | - | - | 1.06 / 1.06 / 1.085 | 69 | - | - | 25.4 | 42.4 (A) |
| ecl_databuf | wcs | 807 / 830 / - | 1.68 / 1.68 / - | - | - | 1.083 / 1.08 / - | 69 | - | - | 25.4 | 42.4 (A) |
| ecl_clkbuf | typ | 747 / 754 / 832 | 1.89 / 1.89 / 1.82 | - | - | 1.26 / 1.261 / 1.278 | 88 | - | - | 11.7 | 43.2 (GND) |
| ecl_clkbuf | wcs | 774 / 780 / 852 | 1.68 / 1.68 / 1.62 | - | - | 1.282 / 1.283 / 1.3 | 88 | - | - | 11.7 | 43.2 (GND) |
| ecl_outbuf | typ | 404 / 404 / 322 | 8.11 / 8.11 / 5.88 | - | - | 1.063 / 1.061 / 1.056 | 254 | 12.5 | 2.8 | 6.1 | 21.3 (VBIAS) |
| ecl_outbuf | wcs | 370 / 370 / 300 | 7.16 / 7.16 / 5.34 | - | - | 1.074 / 1.073 / 1.066 | 254 | 12.5 | 2.8 | 6.1 | 21.3 (VBIAS) |
| ecl_biasref | typ | - | 2.03 / 2.03 / 1.81 | - | - | 0.924 / 0.924 / 0.915 | 52 | 12.8 | 25.1 | 13.1 | 25.1 (VBIAS) |
| ecl_biasref | wcs | - | 1.82 / 1.82 / 1.63 | - | - | 0.938 / 0.938 / 0.929 | 52 | 12.8 | 25.1 | 13.1 | 25.1 (VBIAS) |
| ecl_tap | typ | - | - | - | - | - | 5 | - | - | - | 0.0 (VEE) |
| ecl_tap | wcs | - | - | - | - | - | 5 | - | - | - | 0.0 (VEE) |
| ecl_fill | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill | wcs | - | 0.0 / 0.0 / - | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_tiebias | typ | - | - | - | - | - | 9 | - | - | - | 18.4 (VBIAS) |
| ecl_tiebias | wcs | - | - | - | - | - | 9 | - | - | - | 18.4 (VBIAS) |
| ecl_decap | typ | - | - | - | - | - | 523 | - | - | - | 2.2 (VEE) |
| ecl_decap | wcs | - | - | - | - | - | 523 | - | - | - | 2.2 (VEE) |
| ecl_antenna | typ | - | - | - | - | - | 6 | - | - | - | 10.1 (A) |
| ecl_antenna | wcs | - | - | - | - | - | 6 | - | - | - | 10.1 (A) |
| ecl_fill2 | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill2 | wcs | - | 0.0 / 0.0 / - | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill4 | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill4 | wcs | - | 0.0 / 0.0 / - | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill8 | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill8 | wcs | - | 0.0 / 0.0 / - | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_demux12 | typ | 404 / 404 / 133 | 34.94 / 34.97 / 17.64 | - | 110.0 / 80.0 / 40.0 | 1.361 / 1.327 / 1.397 | 1552 | 20.7 | 47.1 | 192.5 | 192.5 (CKD) |
| ecl_demux12 | wcs | 369 / 370 / - | 30.88 / 30.92 / - | - | 90.0 / 65.0 / - | 1.351 / 1.324 / - | 1552 | 20.7 | 47.1 | 192.5 | 192.5 (CKD) |
| ecl_div4 | typ | 816 / 813 / 677 | 9.96 / 9.96 / 8.36 | 11.5 / 15.9 / 19.6 | 115.0 / 85.0 / 70.0 | 1.286 / 1.287 / 1.239 | 621 | 13.2 | 47.1 | 86.6 | 120.7 (pex_4) |
| ecl_div4 | wcs | 781 / 777 / - | 8.84 / 8.84 / - | 13.9 / 18.6 / - | 95.0 / 70.0 / - | 1.291 / 1.278 / - | 621 | 13.2 | 47.1 | 86.6 | 120.7 (pex_4) |

## RC benches per corner

typ/wcs: 27 C, VEE -2.7 V, VBIAS ideal (sim/run.py as for the schematic); the others (sim/corners.py): fast = hbt_bcs/res_bcs/cap_bcs -40 C, slow = hbt_wcs/res_wcs/cap_wcs 125 C, typ_* 27 C; _vl / _vh = VEE -2.565 / -2.835 V (-2.7 V +- 5 %); VBIAS from the RC-extracted ecl_biasref.

| cell | corner | swing mVpp | I(VEE) mA | t CK/D->Q ps | max GHz or Gb/s | worst VCE V | verdict | CPU s |
|---|---|---|---|---|---|---|---|---|
| ecl_dlatch_lo | typ | 880 | 1.85 | 3.6 | - | 1.444 | PASS | 1 |
| ecl_dlatch_lo | wcs | 837 | 1.65 | 4.1 | - | 1.444 | PASS | 1 |
| ecl_dlatch_lo | fast | 852 | 1.92 | 2.9 | - | 1.455 | PASS | 2 |
| ecl_dlatch_lo | slow | 938 | 1.95 | 4.7 | - | 1.399 | PASS | 2 |
| ecl_dlatch_lo | fast_vl | 735 | 1.63 | 2.8 | - | 1.461 | PASS | 2 |
| ecl_dlatch_lo | fast_vh | 969 | 2.21 | 3.0 | - | 1.448 | PASS | 1 |
| ecl_dlatch_lo | slow_vl | 844 | 1.71 | 4.6 | - | 1.417 | PASS | 2 |
| ecl_dlatch_lo | slow_vh | 1025 | 2.19 | 4.9 | - | 1.369 | PASS | 2 |
| ecl_dlatch_lo | typ_vl | 782 | 1.64 | 3.5 | - | 1.448 | PASS | 1 |
| ecl_dlatch_lo | typ_vh | 997 | 2.16 | 3.7 | - | 1.431 | PASS | 2 |
| ecl_dlatch_hi | typ | 892 | 1.84 | 5.4 | - | 1.431 | PASS | 1 |
| ecl_dlatch_hi | slow | 969 | 1.94 | 7.1 | - | 1.409 | PASS | 2 |
| ecl_msdff | typ | 889 | 3.58 | 6.3 | - | 1.421 | PASS | 3 |
| ecl_msdff | slow | 947 | 3.76 | 8.3 | - | 1.391 | PASS | 4 |
| ecl_tsdff | typ | 904 | 5.22 | 7.1 | - | 1.434 | PASS | 8 |
| ecl_tsdff | slow | 945 | 5.45 | 9.0 | - | 1.413 | PASS | 10 |
| ecl_div2 | typ | 811 | 3.67 | 7.1 | 80.0 | 1.425 | PASS | 15 |
| ecl_div2 | wcs | 775 | 3.27 | 8.1 | 65.0 | 1.43 | FAIL div_fmax | 11 |
| ecl_div2 | fast | 786 | 3.8 | 5.8 | 100.0 | 1.438 | PASS | 22 |
| ecl_div2 | slow | 902 | 3.85 | 9.3 | 60.0 | 1.395 | FAIL div_fmax | 12 |
| ecl_div2 | fast_vl | 675 | 3.23 | 5.8 | 100.0 | 1.448 | PASS | 22 |
| ecl_div2 | fast_vh | 901 | 4.38 | 5.8 | 105.0 | 1.428 | PASS | 26 |
| ecl_div2 | slow_vl | 798 | 3.39 | 9.3 | 60.0 | 1.407 | FAIL div_fmax | 13 |
| ecl_div2 | slow_vh | 1003 | 4.32 | 9.4 | 60.0 | 1.383 | FAIL div_fmax | 13 |
| ecl_div2 | typ_vl | 719 | 3.25 | 7.2 | 75.0 | 1.434 | FAIL div_fmax | 14 |
| ecl_div2 | typ_vh | 944 | 4.28 | 7.2 | 80.0 | 1.411 | PASS | 16 |
| ecl_spare_latch | typ | 387 | 1.83 | - | - | 1.489 | PASS | 0 |
| ecl_spare_latch | slow | 437 | 1.93 | - | - | 1.356 | PASS | 0 |
| ecl_databuf | typ | 950 | 1.79 | - | - | 1.085 | FAIL termination | 0 |
| ecl_databuf | slow | 968 | 1.81 | - | - | 1.023 | FAIL termination | 0 |
| ecl_clkbuf | typ | 832 | 1.82 | - | - | 1.278 | FAIL termination | 0 |
| ecl_clkbuf | wcs | 852 | 1.62 | - | - | 1.3 | FAIL termination | 0 |
| ecl_clkbuf | fast | 814 | 1.82 | - | - | 1.306 | PASS | 0 |
| ecl_clkbuf | slow | 852 | 1.9 | - | - | 1.228 | FAIL termination | 0 |
| ecl_clkbuf | fast_vl | 807 | 1.49 | - | - | 1.3 | PASS | 0 |
| ecl_clkbuf | fast_vh | 818 | 2.15 | - | - | 1.31 | PASS | 0 |
| ecl_clkbuf | slow_vl | 846 | 1.64 | - | - | 1.219 | FAIL termination | 0 |
| ecl_clkbuf | slow_vh | 856 | 2.16 | - | - | 1.236 | FAIL termination | 0 |
| ecl_clkbuf | typ_vl | 826 | 1.53 | - | - | 1.271 | FAIL termination | 0 |
| ecl_clkbuf | typ_vh | 836 | 2.11 | - | - | 1.284 | FAIL termination | 0 |
| ecl_outbuf | typ | 322 | 5.88 | - | - | 1.056 | FAIL current, swing_2x50 | 1 |
| ecl_outbuf | wcs | 300 | 5.34 | - | - | 1.066 | FAIL current, swing_2x50 | 1 |
| ecl_outbuf | fast | 317 | 5.95 | - | - | 1.096 | FAIL current, swing_2x50 | 1 |
| ecl_outbuf | slow | 350 | 6.25 | - | - | 0.987 | FAIL current | 1 |
| ecl_outbuf | fast_vl | 271 | 5.08 | - | - | 1.09 | FAIL current, swing_2x50 | 1 |
| ecl_outbuf | fast_vh | 364 | 6.83 | - | - | 1.101 | PASS | 1 |
| ecl_outbuf | slow_vl | 310 | 5.53 | - | - | 0.978 | FAIL current, swing_2x50 | 1 |
| ecl_outbuf | slow_vh | 391 | 6.98 | - | - | 0.994 | PASS | 1 |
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
| ecl_demux12 | typ | 133 | 17.64 | - | 40.0 | 1.397 | FAIL swing_2x50 | 343 |
| ecl_demux12 | slow | 154 | 18.51 | - | 30.0 | 1.371 | FAIL swing_2x50 | 356 |
| ecl_div4 | typ | 677 | 8.36 | 19.6 | 70.0 | 1.239 | FAIL div_fmax | 93 |
| ecl_div4 | slow | 777 | 8.68 | 25.0 | 55.0 | 1.358 | FAIL div_fmax | 80 |

120 cell/corner pairs not run in this build (sampled).

Failed checks (RC):

- ecl_div2 wcs: div_fmax: max input 65 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 70 GHz: period error 46.7%, phase spread 0.084 T, swing 549 mVpp
- ecl_div2 slow: div_fmax: max input 60 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 65 GHz: period error 46.9%, phase spread 0.120 T, swing 626 mVpp
- ecl_div2 slow_vl: div_fmax: max input 60 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 65 GHz: period error 48.4%, phase spread 0.097 T, swing 523 mVpp
- ecl_div2 slow_vh: div_fmax: max input 60 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 65 GHz: period error 45.8%, phase spread 0.098 T, swing 723 mVpp
- ecl_div2 typ_vl: div_fmax: max input 75 GHz on the 40..200 step 5 GHz grid (required >= 80 GHz); first fail 80 GHz: period error 45.4%, phase spread 0.095 T, swing 523 mVpp
- ecl_databuf typ: termination: A swing 445 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_databuf slow: termination: A swing 457 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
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
- ecl_demux12 typ: swing_2x50: 133 / 234 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_demux12 slow: swing_2x50: 154 / 255 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_div4 typ: div_fmax: max input 70 GHz on the 40..200 step 5 GHz grid (required >= 80 GHz); first fail 75 GHz: period error 50.0%, phase spread 0.042 T, swing 522 mVpp
- ecl_div4 slow: div_fmax: max input 55 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 60 GHz: period error 50.5%, phase spread 0.009 T, swing 595 mVpp
