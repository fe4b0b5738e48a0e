# Electromigration, every cell

Each cell's worst ratio of current to the kit's DC limit (SG13G2 Process Specification, section 2.15; devices: their own rating), over every input and stored state at the corners of `make em` (flow/em_check.py; per cell: build/em/<cell>/em.md). Worst first.

| cell | worst ratio | where | own wiring | rails | devices | items over: wiring / rails / devices |
|---|---|---|---|---|---|---|
| ecl_outbuf_2 | 39.850 | wire Metal1 0.24 um, 14.346 mA of 0.360 | 39.850 | 26.730 | 0.688 | 35 / 10 / 0 |
| ecl_outbuf | 21.987 | wire Metal1 0.24 um, 7.915 mA of 0.360 | 21.987 | 14.775 | 0.760 | 33 / 10 / 0 |
| ecl_demux12 | 21.468 | wire Metal1 0.24 um, 7.728 mA of 0.360 | 21.468 | 9.005 | 0.779 | 629 / 79 / 0 |
| ecl_demux14 | 21.285 | wire Metal1 0.24 um, 7.663 mA of 0.360 | 21.285 | 9.608 | 0.761 | 1611 / 183 / 0 |
| ecl_clkbuf_2 | 18.804 | rail Metal1 0.42 um, 7.898 mA of 0.420 | 6.213 | 18.804 | 0.777 | 80 / 11 / 0 |
| ecl_databuf_2 | 18.138 | rail Metal1 0.42 um, 7.618 mA of 0.420 | 9.708 | 18.138 | 0.768 | 51 / 12 / 0 |
| ecl_databuf | 16.276 | rail Metal1 0.42 um, 6.836 mA of 0.420 | 6.174 | 16.276 | 0.770 | 59 / 13 / 0 |
| ecl_tsdff_2 | 15.521 | rail Metal1 0.42 um, 6.519 mA of 0.420 | 10.032 | 15.521 | 0.754 | 204 / 25 / 0 |
| ecl_clkbuf | 15.518 | rail Metal1 0.42 um, 6.518 mA of 0.420 | 6.186 | 15.518 | 0.787 | 49 / 11 / 0 |
| ecl_div2_2 | 11.673 | rail Metal1 0.42 um, 4.903 mA of 0.420 | 9.977 | 11.673 | 0.750 | 132 / 18 / 0 |
| ecl_msdff_2 | 10.471 | rail Metal1 0.42 um, 4.398 mA of 0.420 | 9.729 | 10.471 | 0.731 | 133 / 17 / 0 |
| ecl_dlatch_hi_2 | 10.106 | wire Metal1 0.24 um, 3.638 mA of 0.360 | 10.106 | 5.957 | 0.759 | 70 / 10 / 0 |
| ecl_dlatch_lo_2 | 10.101 | wire Metal1 0.24 um, 3.636 mA of 0.360 | 10.101 | 5.956 | 0.759 | 70 / 10 / 0 |
| ecl_tsdff | 7.714 | rail Metal1 0.42 um, 3.240 mA of 0.420 | 5.147 | 7.714 | 0.774 | 208 / 26 / 0 |
| ecl_biasref | 5.959 | wire Metal1 0.24 um, 2.145 mA of 0.360 | 5.959 | 4.683 | 0.779 | 43 / 8 / 0 |
| ecl_msdff | 5.687 | rail Metal1 0.42 um, 2.389 mA of 0.420 | 5.256 | 5.687 | 0.790 | 143 / 16 / 0 |
| ecl_dlatch_hi | 5.318 | wire Metal1 0.24 um, 1.914 mA of 0.360 | 5.318 | 3.446 | 0.799 | 70 / 9 / 0 |
| ecl_dlatch_lo | 5.310 | wire Metal1 0.24 um, 1.912 mA of 0.360 | 5.310 | 3.108 | 0.798 | 73 / 10 / 0 |
| ecl_spare_latch | 5.292 | wire Metal1 0.24 um, 1.905 mA of 0.360 | 5.292 | 3.602 | 0.795 | 42 / 6 / 0 |
| ecl_div2 | 5.275 | rail Metal1 0.42 um, 2.216 mA of 0.420 | 4.968 | 5.275 | 0.745 | 156 / 17 / 0 |
| ecl_div4 | 4.971 | wire Metal1 0.24 um, 1.789 mA of 0.360 | 4.971 | 3.931 | 0.781 | 357 / 35 / 0 |
| ecl_tiebias | 0.025 | Via1, 1 cut(s), 0.010 mA in one of 0.400 | 0.025 | 0.025 | 0.017 | 0 / 0 / 0 |
| ecl_antenna | 0.000 | no current | - | - | - | 0 / 0 / 0 |
| ecl_decap | 0.000 | no current | - | - | - | 0 / 0 / 0 |
| ecl_fill | 0.000 | no current | - | - | - | 0 / 0 / 0 |
| ecl_fill2 | 0.000 | no current | - | - | - | 0 / 0 / 0 |
| ecl_fill4 | 0.000 | no current | - | - | - | 0 / 0 / 0 |
| ecl_fill8 | 0.000 | no current | - | - | - | 0 / 0 / 0 |
| ecl_tap | 0.000 | no current | - | - | - | 0 / 0 / 0 |
