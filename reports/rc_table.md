## Schematic / C-only / RC (typ and wcs, 27 C, VEE -2.7 V)

Resistances from build/rc/<cell>/rc.json (worst resistance between two ports of a net: device terminals and pins): tail E = the tail's emitter to its degeneration resistor; tail C = the tail's collector to the emitters of the pair above it; other E = the worst other net holding an npn emitter.

| cell | corner | swing mVpp sch / C / RC | I(VEE) mA sch / C / RC | t CK/D->Q ps sch / C / RC | max GHz or Gb/s sch / C / RC | worst VCE V sch / C / RC | wire R | tail E ohm | tail C ohm | other E ohm | worst ohm (net) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ecl_antenna | typ | - | - | - | - | - | 6 | - | - | - | 10.1 (A) |
| ecl_antenna | wcs | - | - | - | - | - | 6 | - | - | - | 10.1 (A) |
| ecl_biasref | typ | - | 2.25 / 2.25 / 2.04 | - | - | 1.099 / 1.099 / 1.093 | 174 | - | - | 12.5 | 46.3 (pex_3) |
| ecl_biasref | wcs | - | 2.04 / 2.04 / 1.86 | - | - | 1.113 / 1.113 / 1.105 | 174 | - | - | 12.5 | 46.3 (pex_3) |
| ecl_clkbuf | typ | 747 / 754 / 832 | 1.89 / 1.89 / 1.82 | - | - | 1.26 / 1.261 / 1.278 | 88 | - | - | 11.7 | 43.2 (GND) |
| ecl_clkbuf | wcs | 774 / 780 / 852 | 1.68 / 1.68 / 1.62 | - | - | 1.282 / 1.283 / 1.3 | 88 | - | - | 11.7 | 43.2 (GND) |
| ecl_databuf | typ | 820 / 846 / 950 | 1.89 / 1.89 / 1.79 | - | - | 1.06 / 1.06 / 1.085 | 69 | - | - | 25.4 | 42.4 (A) |
| ecl_databuf | wcs | 807 / 830 / - | 1.68 / 1.68 / - | - | - | 1.083 / 1.08 / - | 69 | - | - | 25.4 | 42.4 (A) |
| ecl_decap | typ | - | - | - | - | - | 523 | - | - | - | 2.2 (VEE) |
| ecl_decap | wcs | - | - | - | - | - | 523 | - | - | - | 2.2 (VEE) |
| ecl_div2 | typ | 816 / 820 / 811 | 4.05 / 4.05 / 3.67 | 4.9 / 6.2 / 7.1 | 120.0 / 90.0 / 80.0 | 1.465 / 1.451 / 1.425 | 273 | 13.2 | 47.1 | 42.5 | 77.5 (QN) |
| ecl_div2 | wcs | 776 / 776 / 775 | 3.58 / 3.58 / 3.27 | 5.8 / 7.2 / 8.1 | 100.0 / 75.0 / 65.0 | 1.465 / 1.452 / 1.43 | 273 | 13.2 | 47.1 | 42.5 | 77.5 (QN) |
| ecl_dlatch_hi | typ | 897 / 899 / 892 | 2.02 / 2.02 / 1.84 | 4.1 / 4.9 / 5.4 | - | 1.445 / 1.43 / 1.431 | 136 | 13.0 | 4.4 | 39.6 | 45.7 (QN) |
| ecl_dlatch_hi | wcs | 853 / 852 / - | 1.79 / 1.79 / - | 4.8 / 5.7 / - | - | 1.444 / 1.431 / - | 136 | 13.0 | 4.4 | 39.6 | 45.7 (QN) |
| ecl_dlatch_lo | typ | 902 / 908 / 880 | 2.02 / 2.02 / 1.85 | 3.0 / 3.4 / 3.6 | - | 1.462 / 1.449 / 1.444 | 140 | 12.5 | 4.4 | 42.5 | 45.3 (QN) |
| ecl_dlatch_lo | wcs | 859 / 861 / 837 | 1.79 / 1.79 / 1.65 | 3.5 / 3.9 / 4.1 | - | 1.462 / 1.449 / 1.444 | 140 | 12.5 | 4.4 | 42.5 | 45.3 (QN) |
| ecl_fill | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill | wcs | - | 0.0 / 0.0 / - | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill2 | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill2 | wcs | - | 0.0 / 0.0 / - | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill4 | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill4 | wcs | - | 0.0 / 0.0 / - | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill8 | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_fill8 | wcs | - | 0.0 / 0.0 / - | - | - | - | 0 | - | - | - | 0.0 (-) |
| ecl_msdff | typ | 900 / 902 / 890 | 4.05 / 4.05 / 3.58 | 4.3 / 5.2 / 6.3 | - | 1.463 / 1.449 / 1.426 | 273 | 20.7 | 36.9 | 42.3 | 72.0 (pex_8) |
| ecl_msdff | wcs | 853 / 854 / - | 3.58 / 3.58 / - | 5.1 / 6.1 / - | - | 1.463 / 1.451 / - | 273 | 20.7 | 36.9 | 42.3 | 72.0 (pex_8) |
| ecl_outbuf | typ | 404 / 404 / 322 | 8.11 / 8.11 / 5.88 | - | - | 1.063 / 1.061 / 1.056 | 254 | 12.5 | 2.8 | 6.1 | 21.3 (VBIAS) |
| ecl_outbuf | wcs | 370 / 370 / 300 | 7.16 / 7.16 / 5.34 | - | - | 1.074 / 1.073 / 1.066 | 254 | 12.5 | 2.8 | 6.1 | 21.3 (VBIAS) |
| ecl_spare_latch | typ | 401 / 401 / 387 | 2.02 / 2.02 / 1.83 | - | - | 1.449 / 1.449 / 1.489 | 151 | 35.7 | 35.7 | 13.0 | 64.7 (Q) |
| ecl_spare_latch | wcs | 382 / 382 / - | 1.78 / 1.78 / - | - | - | 1.487 / 1.487 / - | 151 | 35.7 | 35.7 | 13.0 | 64.7 (Q) |
| ecl_tap | typ | - | - | - | - | - | 5 | - | - | - | 0.0 (VEE) |
| ecl_tap | wcs | - | - | - | - | - | 5 | - | - | - | 0.0 (VEE) |
| ecl_tiebias | typ | - | - | - | - | - | 9 | - | - | - | 18.4 (VBIAS) |
| ecl_tiebias | wcs | - | - | - | - | - | 9 | - | - | - | 18.4 (VBIAS) |
| ecl_tsdff | typ | 912 / 927 / 906 | 6.07 / 6.07 / 5.22 | 4.3 / 5.3 / 7.1 | - | 1.445 / 1.433 / 1.434 | 421 | 13.0 | 45.1 | 46.5 | 95.0 (CK) |
| ecl_tsdff | wcs | 870 / 879 / - | 5.36 / 5.36 / - | 5.0 / 6.1 / - | - | 1.444 / 1.433 / - | 421 | 13.0 | 45.1 | 46.5 | 95.0 (CK) |
| ecl_demux12 | typ | 404 / 404 / 132 | 34.94 / 34.97 / 17.65 | - | 110.0 / 80.0 / 35.0 | 1.361 / 1.329 / 1.397 | 1552 | 20.7 | 47.1 | 193.2 | 193.2 (CKD) |
| ecl_demux12 | wcs | 369 / 370 / - | 30.88 / 30.92 / - | - | 90.0 / 65.0 / - | 1.351 / 1.327 / - | 1552 | 20.7 | 47.1 | 193.2 | 193.2 (CKD) |
| ecl_demux14 | typ | 406 / 396 / 0 | 79.99 / 80.1 / 21.31 | - | - / 60.0 / - | 1.334 / 1.326 / 1.384 | 3795 | 20.7 | 47.1 | 478.3 | 478.3 (CKDN) |
| ecl_demux14 | wcs | 371 / 361 / - | 70.69 / 70.76 / - | - | - / 50.0 / - | 1.338 / 1.327 / - | 3795 | 20.7 | 47.1 | 478.3 | 478.3 (CKDN) |
| ecl_div4 | typ | 816 / 813 / 677 | 9.96 / 9.96 / 8.36 | 11.5 / 15.9 / 19.7 | 115.0 / 85.0 / 70.0 | 1.291 / 1.287 / 1.239 | 621 | 13.2 | 47.1 | 86.6 | 120.7 (pex_4) |
| ecl_div4 | wcs | 779 / 777 / - | 8.84 / 8.84 / - | 13.9 / 18.6 / - | 95.0 / 70.0 / - | 1.291 / 1.278 / - | 621 | 13.2 | 47.1 | 86.6 | 120.7 (pex_4) |

## RC benches per corner

typ/wcs: 27 C, VEE -2.7 V, VBIAS ideal (sim/run.py as for the schematic); the others (sim/corners.py): fast = hbt_bcs/res_bcs/cap_bcs -40 C, slow = hbt_wcs/res_wcs/cap_wcs 125 C, typ_* 27 C; _vl / _vh = VEE -2.565 / -2.835 V (-2.7 V +- 5 %); VBIAS from the RC-extracted ecl_biasref.

| cell | corner | swing mVpp | I(VEE) mA | t CK/D->Q ps | max GHz or Gb/s | worst VCE V | verdict |
|---|---|---|---|---|---|---|---|
| ecl_antenna | typ | - | - | - | - | - | PASS |
| ecl_antenna | slow | - | - | - | - | - | FAIL antenna_reverse |
| ecl_biasref | typ | - | 2.04 | - | - | 1.093 | PASS |
| ecl_biasref | wcs | - | 1.86 | - | - | 1.105 | PASS |
| ecl_biasref | fast | - | 2.17 | - | - | 1.144 | PASS |
| ecl_biasref | slow | - | 1.94 | - | - | 1.014 | PASS |
| ecl_biasref | fast_vl | - | 1.98 | - | - | 1.144 | PASS |
| ecl_biasref | fast_vh | - | 2.35 | - | - | 1.144 | PASS |
| ecl_biasref | slow_vl | - | 1.79 | - | - | 1.014 | FAIL tail_current_loaded |
| ecl_biasref | slow_vh | - | 2.09 | - | - | 1.014 | PASS |
| ecl_biasref | typ_vl | - | 1.87 | - | - | 1.093 | PASS |
| ecl_biasref | typ_vh | - | 2.21 | - | - | 1.093 | PASS |
| ecl_clkbuf | typ | 832 | 1.82 | - | - | 1.278 | FAIL termination |
| ecl_clkbuf | wcs | 852 | 1.62 | - | - | 1.3 | FAIL termination |
| ecl_clkbuf | fast | 814 | 1.82 | - | - | 1.306 | PASS |
| ecl_clkbuf | slow | 852 | 1.9 | - | - | 1.228 | FAIL termination |
| ecl_clkbuf | fast_vl | 807 | 1.49 | - | - | 1.3 | PASS |
| ecl_clkbuf | fast_vh | 818 | 2.15 | - | - | 1.31 | PASS |
| ecl_clkbuf | slow_vl | 846 | 1.64 | - | - | 1.219 | FAIL termination |
| ecl_clkbuf | slow_vh | 856 | 2.16 | - | - | 1.236 | FAIL termination |
| ecl_clkbuf | typ_vl | 826 | 1.53 | - | - | 1.271 | FAIL termination |
| ecl_clkbuf | typ_vh | 836 | 2.11 | - | - | 1.284 | FAIL termination |
| ecl_databuf | typ | 950 | 1.79 | - | - | 1.085 | FAIL termination |
| ecl_databuf | slow | 968 | 1.81 | - | - | 1.023 | FAIL termination |
| ecl_decap | typ | - | - | - | - | - | PASS |
| ecl_decap | slow | - | - | - | - | - | PASS |
| ecl_div2 | typ | 811 | 3.67 | 7.1 | 80.0 | 1.425 | PASS |
| ecl_div2 | wcs | 775 | 3.27 | 8.1 | 65.0 | 1.43 | FAIL div_fmax |
| ecl_div2 | fast | 803 | 3.86 | 5.9 | 100.0 | 1.437 | PASS |
| ecl_div2 | slow | 778 | 3.32 | 9.3 | 60.0 | 1.409 | FAIL div_fmax |
| ecl_div2 | fast_vl | 810 | 3.89 | 5.9 | 100.0 | 1.436 | PASS |
| ecl_div2 | fast_vh | 796 | 3.82 | 5.8 | 100.0 | 1.437 | PASS |
| ecl_div2 | slow_vl | 770 | 3.28 | 9.3 | 60.0 | 1.409 | FAIL div_fmax |
| ecl_div2 | slow_vh | 785 | 3.35 | 9.3 | 60.0 | 1.409 | FAIL div_fmax |
| ecl_div2 | typ_vl | 790 | 3.58 | 7.3 | 80.0 | 1.424 | PASS |
| ecl_div2 | typ_vh | 790 | 3.58 | 7.2 | 80.0 | 1.425 | PASS |
| ecl_dlatch_hi | typ | 892 | 1.84 | 5.4 | - | 1.431 | PASS |
| ecl_dlatch_hi | slow | 850 | 1.68 | 7.1 | - | 1.414 | PASS |
| ecl_dlatch_lo | typ | 880 | 1.85 | 3.6 | - | 1.444 | PASS |
| ecl_dlatch_lo | wcs | 837 | 1.65 | 4.1 | - | 1.444 | PASS |
| ecl_dlatch_lo | fast | 859 | 1.95 | 2.9 | - | 1.454 | PASS |
| ecl_dlatch_lo | slow | 822 | 1.68 | 4.6 | - | 1.419 | PASS |
| ecl_dlatch_lo | fast_vl | 866 | 1.96 | 2.9 | - | 1.454 | PASS |
| ecl_dlatch_lo | fast_vh | 851 | 1.93 | 2.9 | - | 1.454 | PASS |
| ecl_dlatch_lo | slow_vl | 813 | 1.66 | 4.6 | - | 1.419 | PASS |
| ecl_dlatch_lo | slow_vh | 828 | 1.7 | 4.6 | - | 1.419 | PASS |
| ecl_dlatch_lo | typ_vl | 848 | 1.81 | 3.6 | - | 1.443 | PASS |
| ecl_dlatch_lo | typ_vh | 849 | 1.81 | 3.6 | - | 1.443 | PASS |
| ecl_fill | typ | - | 0.0 | - | - | - | PASS |
| ecl_fill | slow | - | 0.0 | - | - | - | PASS |
| ecl_fill2 | typ | - | 0.0 | - | - | - | PASS |
| ecl_fill2 | slow | - | 0.0 | - | - | - | PASS |
| ecl_fill4 | typ | - | 0.0 | - | - | - | PASS |
| ecl_fill4 | slow | - | 0.0 | - | - | - | PASS |
| ecl_fill8 | typ | - | 0.0 | - | - | - | PASS |
| ecl_fill8 | slow | - | 0.0 | - | - | - | PASS |
| ecl_msdff | typ | 890 | 3.58 | 6.3 | - | 1.426 | PASS |
| ecl_msdff | slow | 841 | 3.24 | 8.3 | - | 1.403 | PASS |
| ecl_outbuf | typ | 322 | 5.88 | - | - | 1.056 | FAIL current, swing_2x50 |
| ecl_outbuf | wcs | 300 | 5.34 | - | - | 1.066 | FAIL current, swing_2x50 |
| ecl_outbuf | fast | 321 | 6.03 | - | - | 1.097 | FAIL current, swing_2x50 |
| ecl_outbuf | slow | 303 | 5.4 | - | - | 0.977 | FAIL current, swing_2x50 |
| ecl_outbuf | fast_vl | 324 | 6.08 | - | - | 1.097 | FAIL current, swing_2x50 |
| ecl_outbuf | fast_vh | 318 | 5.97 | - | - | 1.097 | FAIL current, swing_2x50 |
| ecl_outbuf | slow_vl | 299 | 5.34 | - | - | 0.975 | FAIL current, swing_2x50 |
| ecl_outbuf | slow_vh | 305 | 5.45 | - | - | 0.978 | FAIL current, swing_2x50 |
| ecl_outbuf | typ_vl | 313 | 5.72 | - | - | 1.051 | FAIL current, swing_2x50 |
| ecl_outbuf | typ_vh | 314 | 5.72 | - | - | 1.052 | FAIL current, swing_2x50 |
| ecl_spare_latch | typ | 387 | 1.83 | - | - | 1.489 | PASS |
| ecl_spare_latch | slow | 378 | 1.67 | - | - | 1.379 | PASS |
| ecl_tap | typ | - | - | - | - | - | PASS |
| ecl_tap | slow | - | - | - | - | - | PASS |
| ecl_tiebias | typ | - | - | - | - | - | PASS |
| ecl_tiebias | slow | - | - | - | - | - | PASS |
| ecl_tsdff | typ | 906 | 5.22 | 7.1 | - | 1.434 | PASS |
| ecl_tsdff | slow | 823 | 4.69 | 9.0 | - | 1.418 | PASS |
| ecl_demux12 | typ | 132 | 17.65 | - | 35.0 | 1.397 | FAIL swing_2x50 |
| ecl_demux12 | slow | 119 | 16.41 | - | 30.0 | 1.379 | FAIL swing_2x50 |
| ecl_demux14 | typ | 0 | 21.31 | - | - | 1.384 | FAIL demux_10G_pattern, demux_10G_prbs7, demux_vs_verilog, swing_2x50 |
| ecl_demux14 | slow | 0 | 20.39 | - | - | 1.352 | FAIL demux_10G_pattern, demux_10G_prbs7, demux_vs_verilog, swing_2x50 |
| ecl_div4 | typ | 677 | 8.36 | 19.7 | 70.0 | 1.239 | FAIL div_fmax |
| ecl_div4 | slow | 667 | 7.74 | 25.1 | 50.0 | 1.37 | FAIL div_fmax |

128 cell/corner pairs not run in this build (sampled).

Failed checks (RC):

- ecl_antenna slow: antenna_reverse: A at GND (diode reverse 2.70 V): -1.79e-09 A (stated < 1 nA)
- ecl_biasref slow_vl: tail_current_loaded: 1.683 mA with 100 uA drawn from VBIAS (droop 19.3 mV, 193 ohm)
- ecl_clkbuf typ: termination: A swing 445 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_clkbuf wcs: termination: A swing 457 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_clkbuf slow: termination: A swing 458 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_clkbuf slow_vl: termination: A swing 458 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_clkbuf slow_vh: termination: A swing 458 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_clkbuf typ_vl: termination: A swing 445 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_clkbuf typ_vh: termination: A swing 445 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_databuf typ: termination: A swing 445 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_databuf slow: termination: A swing 457 mV from a 50 ohm source (want 400 +- 40: 50 ohm termination)
- ecl_div2 wcs: div_fmax: max input 65 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 70 GHz: period error 46.7%, phase spread 0.084 T, swing 549 mVpp
- ecl_div2 slow: div_fmax: max input 60 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 65 GHz: period error 48.7%, phase spread 0.112 T, swing 506 mVpp
- ecl_div2 slow_vl: div_fmax: max input 60 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 65 GHz: period error 48.8%, phase spread 0.129 T, swing 495 mVpp
- ecl_div2 slow_vh: div_fmax: max input 60 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 65 GHz: period error 48.5%, phase spread 0.124 T, swing 508 mVpp
- ecl_outbuf typ: current: I(VEE) 5.88 mA (stated 8.0 mA +- 15%)
- ecl_outbuf typ: swing_2x50: 322 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf wcs: current: I(VEE) 5.34 mA (stated 8.0 mA +- 15%)
- ecl_outbuf wcs: swing_2x50: 300 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf fast: current: I(VEE) 6.03 mA (stated 8.0 mA +- 15%)
- ecl_outbuf fast: swing_2x50: 321 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf slow: current: I(VEE) 5.40 mA (stated 8.0 mA +- 15%)
- ecl_outbuf slow: swing_2x50: 303 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf fast_vl: current: I(VEE) 6.08 mA (stated 8.0 mA +- 15%)
- ecl_outbuf fast_vl: swing_2x50: 324 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf fast_vh: current: I(VEE) 5.97 mA (stated 8.0 mA +- 15%)
- ecl_outbuf fast_vh: swing_2x50: 318 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf slow_vl: current: I(VEE) 5.34 mA (stated 8.0 mA +- 15%)
- ecl_outbuf slow_vl: swing_2x50: 299 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf slow_vh: current: I(VEE) 5.45 mA (stated 8.0 mA +- 15%)
- ecl_outbuf slow_vh: swing_2x50: 305 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf typ_vl: current: I(VEE) 5.72 mA (stated 8.0 mA +- 15%)
- ecl_outbuf typ_vl: swing_2x50: 313 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf typ_vh: current: I(VEE) 5.72 mA (stated 8.0 mA +- 15%)
- ecl_outbuf typ_vh: swing_2x50: 314 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_demux12 typ: swing_2x50: 132 / 235 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_demux12 slow: swing_2x50: 119 / 213 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_demux14 typ: demux_10G_pattern: 110001.. at 10 Gb/s, eye-centre samples per word: Q1 - Q2 - Q3 - Q4 - (want Q1 100.. Q2 110.. Q3 010.. Q4 011.., one common rotation), divided clock does not run (0 rising edges)
- ecl_demux14 typ: demux_10G_prbs7: PRBS7 at 10 Gb/s, eye centre, channel positions None (stated {'Q1': 0, 'Q2': 1, 'Q3': 2, 'Q4': 3})
- ecl_demux14 typ: demux_vs_verilog: 0 words x 4 channels compared at CH1's eye centres, 0 mismatches
- ecl_demux14 typ: swing_2x50: 0 / 0 / 11 / 0 mVpp differential across 2x50 ohm (stated 340..460), pattern under load BROKEN
- ecl_demux14 slow: demux_10G_pattern: 110001.. at 10 Gb/s, eye-centre samples per word: Q1 - Q2 - Q3 - Q4 - (want Q1 100.. Q2 110.. Q3 010.. Q4 011.., one common rotation), divided clock does not run (0 rising edges)
- ecl_demux14 slow: demux_10G_prbs7: PRBS7 at 10 Gb/s, eye centre, channel positions None (stated {'Q1': 0, 'Q2': 1, 'Q3': 2, 'Q4': 3})
- ecl_demux14 slow: demux_vs_verilog: 0 words x 4 channels compared at CH1's eye centres, 0 mismatches
- ecl_demux14 slow: swing_2x50: 0 / 0 / 0 / 186 mVpp differential across 2x50 ohm (stated 340..460), pattern under load BROKEN
- ecl_div4 typ: div_fmax: max input 70 GHz on the 40..200 step 5 GHz grid (required >= 80 GHz); first fail 75 GHz: period error 50.0%, phase spread 0.006 T, swing 524 mVpp
- ecl_div4 slow: div_fmax: max input 50 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 55 GHz: period error 33.1%, phase spread 0.278 T, swing 503 mVpp
