## Schematic / C-only / RC (typ and wcs, 27 C, VEE -2.7 V)

Resistances from build/rc/<cell>/rc.json (worst resistance between two ports of a net: device terminals and pins): tail E = the tail's emitter to its degeneration resistor; tail C = the tail's collector to the emitters of the pair above it; other E = the worst other net holding an npn emitter; rail = from where GND / VEE is fed (the cell's side edges; a composed cell's power straps too) to its farthest device terminal.

| cell | corner | swing mVpp sch / C / RC | I(VEE) mA sch / C / RC | t CK/D->Q ps sch / C / RC | max GHz or Gb/s sch / C / RC | worst VCE V sch / C / RC | wire R | tail E ohm | tail C ohm | other E ohm | rail GND / VEE ohm | worst ohm (net) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ecl_antenna | typ | - | - | - | - | - | 6 | - | - | - | - / 0.1 | 10.1 (A) |
| ecl_antenna | wcs | - | - | - | - | - | 6 | - | - | - | - / 0.1 | 10.1 (A) |
| ecl_biasref | typ | - | 2.25 / 2.25 / 2.12 | - | - | 1.099 / 1.099 / 1.06 | 172 | - | - | 11.9 | 0.6 / 1.7 | 63.7 (VBIAS) |
| ecl_biasref | wcs | - | 2.04 / 2.04 / 1.94 | - | - | 1.113 / 1.113 / 1.072 | 172 | - | - | 11.9 | 0.6 / 1.7 | 63.7 (VBIAS) |
| ecl_clkbuf | typ | 747 / 753 / 779 | 1.89 / 1.89 / 1.84 | - | - | 1.26 / 1.261 / 1.256 | 88 | - | - | 12.1 | 22.2 / 1.5 | 42.8 (GND) |
| ecl_clkbuf | wcs | 774 / 779 / 803 | 1.68 / 1.68 / 1.63 | - | - | 1.282 / 1.284 / 1.279 | 88 | - | - | 12.1 | 22.2 / 1.5 | 42.8 (GND) |
| ecl_databuf | typ | 820 / 849 / 868 | 1.89 / 1.89 / 1.83 | - | - | 1.06 / 1.06 / 1.062 | 66 | - | - | 11.8 | 1.5 / 1.1 | 20.1 (YN) |
| ecl_databuf | wcs | 807 / 834 / - | 1.68 / 1.68 / - | - | - | 1.083 / 1.08 / - | 66 | - | - | 11.8 | 1.5 / 1.1 | 20.1 (YN) |
| ecl_decap | typ | - | - | - | - | - | 523 | - | - | - | 1.8 / 1.9 | 1.9 (VEE) |
| ecl_decap | wcs | - | - | - | - | - | 523 | - | - | - | 1.8 / 1.9 | 1.9 (VEE) |
| ecl_div2 | typ | 816 / 820 / 811 | 4.05 / 4.05 / 3.67 | 4.9 / 6.2 / 7.1 | 120.0 / 90.0 / 80.0 | 1.465 / 1.451 / 1.425 | 273 | 13.2 | 47.1 | 42.5 | 5.7 / 4.6 | 77.5 (QN) |
| ecl_div2 | wcs | 776 / 776 / 775 | 3.58 / 3.58 / 3.27 | 5.8 / 7.2 / 8.1 | 100.0 / 75.0 / 65.0 | 1.465 / 1.452 / 1.43 | 273 | 13.2 | 47.1 | 42.5 | 5.7 / 4.6 | 77.5 (QN) |
| ecl_dlatch_hi | typ | 897 / 899 / 892 | 2.02 / 2.02 / 1.84 | 4.1 / 4.9 / 5.4 | - | 1.445 / 1.43 / 1.431 | 136 | 13.0 | 4.4 | 39.6 | 2.9 / 2.3 | 45.7 (QN) |
| ecl_dlatch_hi | wcs | 853 / 852 / - | 1.79 / 1.79 / - | 4.8 / 5.7 / - | - | 1.444 / 1.431 / - | 136 | 13.0 | 4.4 | 39.6 | 2.9 / 2.3 | 45.7 (QN) |
| ecl_dlatch_lo | typ | 902 / 908 / 880 | 2.02 / 2.02 / 1.85 | 3.0 / 3.4 / 3.6 | - | 1.462 / 1.449 / 1.444 | 140 | 12.5 | 4.4 | 42.5 | 2.5 / 2.7 | 45.3 (QN) |
| ecl_dlatch_lo | wcs | 859 / 861 / 837 | 1.79 / 1.79 / 1.65 | 3.5 / 3.9 / 4.1 | - | 1.462 / 1.449 / 1.444 | 140 | 12.5 | 4.4 | 42.5 | 2.5 / 2.7 | 45.3 (QN) |
| ecl_fill | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_fill | wcs | - | 0.0 / 0.0 / - | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_fill2 | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_fill2 | wcs | - | 0.0 / 0.0 / - | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_fill4 | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_fill4 | wcs | - | 0.0 / 0.0 / - | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_fill8 | typ | - | 0.0 / 0.0 / 0.0 | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_fill8 | wcs | - | 0.0 / 0.0 / - | - | - | - | 0 | - | - | - | - / - | 0.0 (-) |
| ecl_msdff | typ | 900 / 902 / 889 | 4.05 / 4.05 / 3.58 | 4.3 / 5.2 / 6.3 | - | 1.463 / 1.449 / 1.426 | 273 | 20.7 | 36.9 | 42.3 | 5.7 / 5.3 | 72.0 (pex_8) |
| ecl_msdff | wcs | 853 / 854 / - | 3.58 / 3.58 / - | 5.1 / 6.1 / - | - | 1.463 / 1.451 / - | 273 | 20.7 | 36.9 | 42.3 | 5.7 / 5.3 | 72.0 (pex_8) |
| ecl_outbuf | typ | 404 / 404 / 369 | 8.11 / 8.11 / 7.12 | - | - | 1.063 / 1.061 / 1.088 | 254 | 2.9 | 2.7 | 29.7 | 2.9 / 2.4 | 29.7 (pex_7) |
| ecl_outbuf | wcs | 370 / 370 / 340 | 7.16 / 7.16 / 6.37 | - | - | 1.074 / 1.073 / 1.093 | 254 | 2.9 | 2.7 | 29.7 | 2.9 / 2.4 | 29.7 (pex_7) |
| ecl_spare_latch | typ | 401 / 401 / 387 | 2.02 / 2.02 / 1.83 | - | - | 1.449 / 1.449 / 1.489 | 151 | 35.7 | 35.7 | 13.0 | 16.1 / 2.3 | 64.7 (Q) |
| ecl_spare_latch | wcs | 382 / 382 / - | 1.78 / 1.78 / - | - | - | 1.487 / 1.487 / - | 151 | 35.7 | 35.7 | 13.0 | 16.1 / 2.3 | 64.7 (Q) |
| ecl_tap | typ | - | - | - | - | - | 5 | - | - | - | - / 0.0 | 0.0 (VEE) |
| ecl_tap | wcs | - | - | - | - | - | 5 | - | - | - | - / 0.0 | 0.0 (VEE) |
| ecl_tiebias | typ | - | - | - | - | - | 9 | - | - | - | - / 0.1 | 18.4 (VBIAS) |
| ecl_tiebias | wcs | - | - | - | - | - | 9 | - | - | - | - / 0.1 | 18.4 (VBIAS) |
| ecl_tsdff | typ | 912 / 927 / 905 | 6.07 / 6.07 / 5.22 | 4.3 / 5.3 / 7.1 | - | 1.445 / 1.433 / 1.436 | 421 | 13.0 | 45.1 | 46.5 | 8.5 / 8.2 | 95.0 (CK) |
| ecl_tsdff | wcs | 870 / 879 / - | 5.36 / 5.36 / - | 5.0 / 6.1 / - | - | 1.444 / 1.433 / - | 421 | 13.0 | 45.1 | 46.5 | 8.5 / 8.2 | 95.0 (CK) |
| ecl_demux12 | typ | 404 / 404 / 345 | 34.94 / 34.98 / 30.17 | - | 110.0 / 75.0 / 50.0 | 1.361 / 1.331 / 1.414 | 7846 | 20.7 | 47.1 | 194.7 | 23.0 / 2.9 | 194.7 (CKD) |
| ecl_demux12 | wcs | 369 / 370 / - | 30.88 / 30.92 / - | - | 90.0 / 65.0 / - | 1.351 / 1.327 / - | 7846 | 20.7 | 47.1 | 194.7 | 23.0 / 2.9 | 194.7 (CKD) |
| ecl_demux14 | typ | 406 / 402 / 260 | 79.99 / 80.07 / 59.34 | - | - / 40.0 / - | 1.334 / 1.33 / 1.41 | 19655 | 20.7 | 47.1 | 478.7 | 22.7 / 4.6 | 478.7 (CKD) |
| ecl_demux14 | wcs | 371 / 366 / - | 70.69 / 70.76 / - | - | - / 40.0 / - | 1.338 / 1.328 / - | 19655 | 20.7 | 47.1 | 478.7 | 22.7 / 4.6 | 478.7 (CKD) |
| ecl_div4 | typ | 816 / 814 / 797 | 9.96 / 9.96 / 9.11 | 11.5 / 16.1 / 19.7 | 115.0 / 80.0 / 70.0 | 1.291 / 1.287 / 1.26 | 3573 | 13.2 | 47.1 | 86.6 | 22.9 / 2.3 | 120.7 (pex_6) |
| ecl_div4 | wcs | 779 / 778 / - | 8.84 / 8.84 / - | 13.9 / 18.8 / - | 95.0 / 70.0 / - | 1.291 / 1.28 / - | 3573 | 13.2 | 47.1 | 86.6 | 22.9 / 2.3 | 120.7 (pex_6) |

## RC benches per corner

typ/wcs: 27 C, VEE -2.7 V, VBIAS ideal (sim/run.py as for the schematic); the others (sim/corners.py): fast = hbt_bcs/res_bcs/cap_bcs -40 C, slow = hbt_wcs/res_wcs/cap_wcs 125 C, typ_* 27 C; _vl / _vh = VEE -2.565 / -2.835 V (-2.7 V +- 5 %); VBIAS from the RC-extracted ecl_biasref.

| cell | corner | swing mVpp | I(VEE) mA | t CK/D->Q ps | max GHz or Gb/s | worst VCE V | verdict |
|---|---|---|---|---|---|---|---|
| ecl_antenna | typ | - | - | - | - | - | PASS |
| ecl_antenna | slow | - | - | - | - | - | FAIL antenna_reverse |
| ecl_biasref | typ | - | 2.12 | - | - | 1.06 | PASS |
| ecl_biasref | wcs | - | 1.94 | - | - | 1.072 | FAIL tail_current_loaded |
| ecl_biasref | fast | - | 2.27 | - | - | 1.11 | PASS |
| ecl_biasref | slow | - | 2.01 | - | - | 0.979 | FAIL tail_current_loaded |
| ecl_biasref | fast_vl | - | 2.07 | - | - | 1.11 | PASS |
| ecl_biasref | fast_vh | - | 2.46 | - | - | 1.111 | PASS |
| ecl_biasref | slow_vl | - | 1.85 | - | - | 0.979 | FAIL startup, tail_current, tail_current_loaded |
| ecl_biasref | slow_vh | - | 2.17 | - | - | 0.979 | FAIL tail_current_loaded |
| ecl_biasref | typ_vl | - | 1.94 | - | - | 1.06 | PASS |
| ecl_biasref | typ_vh | - | 2.3 | - | - | 1.06 | FAIL tail_current_loaded |
| ecl_clkbuf | typ | 779 | 1.84 | - | - | 1.256 | PASS |
| ecl_clkbuf | wcs | 803 | 1.63 | - | - | 1.279 | PASS |
| ecl_clkbuf | fast | 756 | 1.85 | - | - | 1.28 | PASS |
| ecl_clkbuf | slow | 802 | 1.92 | - | - | 1.209 | PASS |
| ecl_clkbuf | fast_vl | 751 | 1.52 | - | - | 1.275 | PASS |
| ecl_clkbuf | fast_vh | 760 | 2.18 | - | - | 1.285 | PASS |
| ecl_clkbuf | slow_vl | 797 | 1.66 | - | - | 1.2 | PASS |
| ecl_clkbuf | slow_vh | 807 | 2.18 | - | - | 1.216 | PASS |
| ecl_clkbuf | typ_vl | 773 | 1.55 | - | - | 1.248 | PASS |
| ecl_clkbuf | typ_vh | 783 | 2.13 | - | - | 1.262 | PASS |
| ecl_databuf | typ | 868 | 1.83 | - | - | 1.062 | PASS |
| ecl_databuf | slow | 900 | 1.85 | - | - | 1.003 | PASS |
| ecl_decap | typ | - | - | - | - | - | PASS |
| ecl_decap | slow | - | - | - | - | - | PASS |
| ecl_div2 | typ | 811 | 3.67 | 7.1 | 80.0 | 1.425 | PASS |
| ecl_div2 | wcs | 775 | 3.27 | 8.1 | 65.0 | 1.43 | FAIL div_fmax |
| ecl_div2 | fast | 739 | 3.52 | 5.8 | 100.0 | 1.442 | PASS |
| ecl_div2 | slow | 729 | 3.11 | 9.3 | 55.0 | 1.414 | FAIL div_fmax |
| ecl_div2 | fast_vl | 755 | 3.6 | 5.8 | 100.0 | 1.441 | PASS |
| ecl_div2 | fast_vh | 721 | 3.43 | 5.8 | 100.0 | 1.443 | PASS |
| ecl_div2 | slow_vl | 728 | 3.1 | 9.3 | 55.0 | 1.413 | FAIL div_fmax |
| ecl_div2 | slow_vh | 729 | 3.11 | 9.3 | 55.0 | 1.414 | FAIL div_fmax |
| ecl_div2 | typ_vl | 740 | 3.35 | 7.3 | 80.0 | 1.43 | PASS |
| ecl_div2 | typ_vh | 724 | 3.28 | 7.2 | 75.0 | 1.432 | FAIL div_fmax |
| ecl_dlatch_hi | typ | 892 | 1.84 | 5.4 | - | 1.431 | PASS |
| ecl_dlatch_hi | slow | 799 | 1.57 | 7.1 | - | 1.419 | PASS |
| ecl_dlatch_lo | typ | 880 | 1.85 | 3.6 | - | 1.444 | PASS |
| ecl_dlatch_lo | wcs | 837 | 1.65 | 4.1 | - | 1.444 | PASS |
| ecl_dlatch_lo | fast | 790 | 1.78 | 2.9 | - | 1.457 | PASS |
| ecl_dlatch_lo | slow | 773 | 1.57 | 4.5 | - | 1.424 | PASS |
| ecl_dlatch_lo | fast_vl | 807 | 1.82 | 2.9 | - | 1.457 | PASS |
| ecl_dlatch_lo | fast_vh | 772 | 1.73 | 2.9 | - | 1.458 | PASS |
| ecl_dlatch_lo | slow_vl | 771 | 1.57 | 4.5 | - | 1.424 | PASS |
| ecl_dlatch_lo | slow_vh | 773 | 1.57 | 4.5 | - | 1.425 | PASS |
| ecl_dlatch_lo | typ_vl | 798 | 1.69 | 3.5 | - | 1.445 | PASS |
| ecl_dlatch_lo | typ_vh | 781 | 1.65 | 3.5 | - | 1.447 | PASS |
| ecl_fill | typ | - | 0.0 | - | - | - | PASS |
| ecl_fill | slow | - | 0.0 | - | - | - | PASS |
| ecl_fill2 | typ | - | 0.0 | - | - | - | PASS |
| ecl_fill2 | slow | - | 0.0 | - | - | - | PASS |
| ecl_fill4 | typ | - | 0.0 | - | - | - | PASS |
| ecl_fill4 | slow | - | 0.0 | - | - | - | PASS |
| ecl_fill8 | typ | - | 0.0 | - | - | - | PASS |
| ecl_fill8 | slow | - | 0.0 | - | - | - | PASS |
| ecl_msdff | typ | 889 | 3.58 | 6.3 | - | 1.426 | PASS |
| ecl_msdff | slow | 793 | 3.03 | 8.3 | - | 1.407 | PASS |
| ecl_outbuf | typ | 369 | 7.12 | - | - | 1.088 | PASS |
| ecl_outbuf | wcs | 340 | 6.37 | - | - | 1.093 | FAIL current |
| ecl_outbuf | fast | 340 | 6.77 | - | - | 1.125 | FAIL current |
| ecl_outbuf | slow | 319 | 5.99 | - | - | 1.0 | FAIL current, swing_2x50 |
| ecl_outbuf | fast_vl | 345 | 6.87 | - | - | 1.124 | PASS |
| ecl_outbuf | fast_vh | 332 | 6.61 | - | - | 1.123 | FAIL current, swing_2x50 |
| ecl_outbuf | slow_vl | 318 | 5.97 | - | - | 0.999 | FAIL current, swing_2x50 |
| ecl_outbuf | slow_vh | 320 | 6.0 | - | - | 1.0 | FAIL current, swing_2x50 |
| ecl_outbuf | typ_vl | 335 | 6.45 | - | - | 1.077 | FAIL current, swing_2x50 |
| ecl_outbuf | typ_vh | 329 | 6.33 | - | - | 1.076 | FAIL current, swing_2x50 |
| ecl_spare_latch | typ | 387 | 1.83 | - | - | 1.489 | PASS |
| ecl_spare_latch | slow | 353 | 1.56 | - | - | 1.388 | PASS |
| ecl_tap | typ | - | - | - | - | - | PASS |
| ecl_tap | slow | - | - | - | - | - | PASS |
| ecl_tiebias | typ | - | - | - | - | - | PASS |
| ecl_tiebias | slow | - | - | - | - | - | PASS |
| ecl_tsdff | typ | 905 | 5.22 | 7.1 | - | 1.436 | PASS |
| ecl_tsdff | slow | 772 | 4.39 | 9.0 | - | 1.419 | PASS |
| ecl_demux12 | typ | 345 | 30.17 | - | 50.0 | 1.414 | PASS |
| ecl_demux12 | slow | 280 | 25.31 | - | 45.0 | 1.405 | FAIL swing_2x50 |
| ecl_demux14 | typ | 260 | 59.34 | - | - | 1.41 | FAIL swing_2x50 |
| ecl_demux14 | slow | 155 | 47.41 | - | - | 1.392 | FAIL demux_10G_pattern, demux_10G_prbs7, demux_vs_verilog, swing_2x50 |
| ecl_div4 | typ | 797 | 9.11 | 19.7 | 70.0 | 1.26 | FAIL div_fmax |
| ecl_div4 | slow | 726 | 8.07 | 25.8 | 50.0 | 1.417 | FAIL div_fmax |

128 cell/corner pairs not run in this build (sampled).

Failed checks (RC):

- ecl_antenna slow: antenna_reverse: A at GND (diode reverse 2.70 V): -1.79e-09 A (stated < 1 nA)
- ecl_biasref wcs: tail_current_loaded: 1.627 mA with 100 uA drawn from VBIAS (droop 17.0 mV, 170 ohm)
- ecl_biasref slow: tail_current_loaded: 1.596 mA with 100 uA drawn from VBIAS (droop 17.8 mV, 178 ohm)
- ecl_biasref slow_vl: startup: 1.699 mA after VEE ramped from 0 V in 1 us (steady 1.699 mA: within 1 %)
- ecl_biasref slow_vl: tail_current: replica latch tail 1.699 mA (VBIAS-VEE 1.0390 V; stated 2.00 mA +- 15%)
- ecl_biasref slow_vl: tail_current_loaded: 1.589 mA with 100 uA drawn from VBIAS (droop 18.2 mV, 182 ohm)
- ecl_biasref slow_vh: tail_current_loaded: 1.600 mA with 100 uA drawn from VBIAS (droop 17.4 mV, 174 ohm)
- ecl_biasref typ_vh: tail_current_loaded: 1.699 mA with 100 uA drawn from VBIAS (droop 15.3 mV, 153 ohm)
- ecl_div2 wcs: div_fmax: max input 65 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 70 GHz: period error 46.7%, phase spread 0.086 T, swing 550 mVpp
- ecl_div2 slow: div_fmax: max input 55 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 60 GHz: period error 42.4%, phase spread 0.080 T, swing 418 mVpp
- ecl_div2 slow_vl: div_fmax: max input 55 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 60 GHz: period error 43.5%, phase spread 0.063 T, swing 417 mVpp
- ecl_div2 slow_vh: div_fmax: max input 55 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 60 GHz: period error 7.6%, phase spread 0.021 T, swing 384 mVpp
- ecl_div2 typ_vh: div_fmax: max input 75 GHz on the 40..200 step 5 GHz grid (required >= 80 GHz); first fail 80 GHz: period error 43.4%, phase spread 0.092 T, swing 496 mVpp
- ecl_outbuf wcs: current: I(VEE) 6.37 mA (stated 8.0 mA +- 15%)
- ecl_outbuf fast: current: I(VEE) 6.77 mA (stated 8.0 mA +- 15%)
- ecl_outbuf slow: current: I(VEE) 5.99 mA (stated 8.0 mA +- 15%)
- ecl_outbuf slow: swing_2x50: 319 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf fast_vh: current: I(VEE) 6.61 mA (stated 8.0 mA +- 15%)
- ecl_outbuf fast_vh: swing_2x50: 332 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf slow_vl: current: I(VEE) 5.97 mA (stated 8.0 mA +- 15%)
- ecl_outbuf slow_vl: swing_2x50: 318 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf slow_vh: current: I(VEE) 6.00 mA (stated 8.0 mA +- 15%)
- ecl_outbuf slow_vh: swing_2x50: 320 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf typ_vl: current: I(VEE) 6.45 mA (stated 8.0 mA +- 15%)
- ecl_outbuf typ_vl: swing_2x50: 335 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_outbuf typ_vh: current: I(VEE) 6.33 mA (stated 8.0 mA +- 15%)
- ecl_outbuf typ_vh: swing_2x50: 329 mVpp differential across 2x50 ohm (stated 340..460)
- ecl_demux12 slow: swing_2x50: 280 / 284 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_demux14 typ: swing_2x50: 260 / 273 / 300 / 345 mVpp differential across 2x50 ohm (stated 340..460), pattern under load intact
- ecl_demux14 slow: demux_10G_pattern: 110001.. at 10 Gb/s, eye-centre samples per word: Q1 0100100100100100100100100 Q2 1110110110110110110110110 Q3 0010010010010010010010010 Q4 1011011011011011011011011 (want Q1 100.. Q2 110.. Q3 010.. Q4 011.., one common rotation), locked, delay 0.48 Tb, spread 0.031 Tb
- ecl_demux14 slow: demux_10G_prbs7: PRBS7 at 10 Gb/s, eye centre, channel positions None (stated {'Q1': 0, 'Q2': 1, 'Q3': 2, 'Q4': 3})
- ecl_demux14 slow: demux_vs_verilog: 25 words x 4 channels compared at CH1's eye centres, 8 mismatches
- ecl_demux14 slow: swing_2x50: 198 / 155 / 226 / 262 mVpp differential across 2x50 ohm (stated 340..460), pattern under load BROKEN
- ecl_div4 typ: div_fmax: max input 70 GHz on the 40..200 step 5 GHz grid (required >= 80 GHz); first fail 75 GHz: period error 50.1%, phase spread 0.002 T, swing 730 mVpp
- ecl_div4 slow: div_fmax: max input 50 GHz on the 40..200 step 5 GHz grid (required >= 70 GHz); first fail 55 GHz: period error 43.7%, phase spread 0.119 T, swing 562 mVpp
