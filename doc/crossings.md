# Corner crossings

The sign-off corners pair slow transistors with high resistors and capacitors at 4.5 V, hot
and cold, and fast transistors with low resistors and capacitors at 5.5 V and -40 C. The
specification's ranges also allow the crossings below, where a transistor corner meets a
temperature, supply or resistor corner that it is not signed off with. Every block testbench
in `benches/blocks` and the dc testbench of the whole multiplier are run once at each
crossing, outside CI, before the corners count as closed. The tt column is the reference.

Written by `make crossings` (`scripts/crossings.py`) on 2026-12-25, from the schematic (leaf netlists
in `build/xschem`). The corner header of each deck is built as in the sign-off run decks, from
the continuous models of the kit, and the testbench supply follows the corner's VDD.

| Corner | Transistors | VDD (V) | Temperature (C) | R and C | Purpose |
|---|---|---|---|---|---|
| tt | tt | 5 | 27 | typical | reference, as signed off |
| ss_cold | ss | 4.5 | -40 | high | slow transistors cold |
| ff_hot | ff | 4.5 | 125 | low | fast transistors hot at the low supply |
| ss_hot_rc_low | ss | 4.5 | 125 | low | ss_hot with low resistors and capacitors |
| ff_cold_rc_high | ff | 5.5 | -40 | high | ff_cold with high resistors and capacitors |

A block testbench prints its figures without limits. The status row reads `runs` where the
testbench ran to its end, and `stops working` where a measurement found no crossing point or
the testbench printed its own failure words. A figure that tt prints and a crossing does not
is named after `prints no`. The stand-ins of the block testbenches (the
unit current, NC and the PC offset) keep their tt values, so a block figure follows the
corner of the block's own devices and resistors only. The dc figures are held to the
specification's rows `gain_error`, `nonlinearity`, `nonlinearity_stretch`, and a figure
outside its row is marked `misses`.

## bias

| Figure | tt | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| vtop | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 |
| ifollow | 9.555e-06 | 8.672e-06 | 1.052e-05 | 1.06e-05 | 8.605e-06 |
| isub | 1.166e-10 | 8.377e-13 | 6.791e-09 | 3.043e-09 | 3.236e-12 |
| isuc | 3.544e-11 | 2.468e-13 | 2.078e-09 | 7.679e-10 | 1.253e-12 |
| ihigh | 1.908e-06 | 1.734e-06 | 2.096e-06 | 2.111e-06 | 1.721e-06 |
| ilow | 1.911e-06 | 1.734e-06 | 2.106e-06 | 2.122e-06 | 1.723e-06 |
| pb_on | 3.506 | 2.926 | 3.113 | 3.02 | 4.015 |
| pc_on | 2.695 | 2.272 | 2.096 | 1.973 | 3.378 |
| nc_on | 2.215 | 2.317 | 2.081 | 2.158 | 2.243 |
| ncsrc_on | 1.04 | 1.04 | 1.04 | 1.04 | 1.04 |
| idd_on | -2.104e-05 | -1.909e-05 | -2.318e-05 | -2.335e-05 | -1.896e-05 |
| t_ramp | 1.002e-05 | 1.401e-05 | 9.931e-06 | 9.932e-06 | 1.125e-05 |
| t_en | 8.619e-05 | 8.938e-05 | 8.444e-05 | 8.503e-05 | 8.749e-05 |
| idd_off | -7.7e-09 | -5.955e-09 | -8.843e-09 | -6.047e-09 | -6.337e-09 |
| pb_off | 5 | 4.5 | 4.5 | 4.5 | 5.5 |
| pc_off | 5 | 4.5 | 4.5 | 4.5 | 5.5 |
| nc_off | 7.002e-06 | 1.032e-07 | -3.339e-06 | 1.129e-06 | 1.074e-05 |
| status | runs | runs | runs | runs | runs |

## core

| Figure | tt | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| ru | 1.256e+04 | 1.384e+04 | 1.14e+04 | 1.131e+04 | 1.395e+04 |
| rload | 7.535e+04 | 8.303e+04 | 6.841e+04 | 6.789e+04 | 8.367e+04 |
| v(sx) | 1.291 | 1.423 | 1.173 | 1.164 | 1.434 |
| v(sy) | 0.2504 | 0.276 | 0.2273 | 0.2256 | 0.2781 |
| v(tail) | 0.2334 | 0.2623 | 0.2062 | 0.2044 | 0.2646 |
| v(dp) | 1.02 | 0.9423 | 1.119 | 1.063 | 0.9987 |
| v(xout.fp) | 3.009 | 2.297 | 2.757 | 2.678 | 3.375 |
| v(outp) | 1.42 | 1.571 | 1.279 | 1.269 | 1.583 |
| v(outn) | 1.42 | 1.571 | 1.279 | 1.269 | 1.583 |
| (i(vtail)/iee - 1)*100 | 36.77 | 37.57 | 35.04 | 34.99 | 37.51 |
| i(vdp)*1e6 | 18.85 | 18.93 | 18.69 | 18.69 | 18.92 |
| i(vdn)*1e6 | 18.85 | 18.93 | 18.69 | 18.69 | 18.92 |
| ilevels*1e6 | 5.761 | 5.76 | 5.761 | 5.761 | 5.763 |
| iout*1e6 | 79.26 | 79.55 | 78.61 | 78.6 | 79.54 |
| (ilevels+iout)*1e6 | 85.02 | 85.31 | 84.37 | 84.36 | 85.3 |
| fullscale (iY = -8 uA) | -0.01078 | -0.0005289 | -0.3785 | -0.223 | -0.0007382 |
| idealscale (iY = -8 uA) | -1.005 | -1.107 | -0.9122 | -0.9052 | -1.116 |
| gainerror (iY = -8 uA) | -99.31 | -99.96 | -71.73 | -83.92 | -99.95 |
| nonlinearity (iY = -8 uA) | 0.382 | 0.01125 | 12.06 | 7.744 | 0.01653 |
| offset*1e3 (iY = -8 uA) | 1.607e-09 | -8.632e-09 | 1.259e-08 | 1.775e-08 | 1.53e-08 |
| qlow (iY = -8 uA) | -0.0001556 | 2.43e-05 | -0.01467 | -0.009119 | 2.576e-05 |
| llow (iY = -8 uA) | 0.7854 | 0.68 | 0.8912 | 0.8456 | 0.7341 |
| cmlow (iY = -8 uA) | 1.42 | 1.571 | 1.279 | 1.269 | 1.583 |
| cmhigh (iY = -8 uA) | 1.42 | 1.571 | 1.279 | 1.269 | 1.583 |
| fullscale (iY = -4 uA) | -0.0054 | -0.0002648 | -0.1869 | -0.1106 | -0.0003696 |
| idealscale (iY = -4 uA) | -0.5023 | -0.5535 | -0.4561 | -0.4526 | -0.5578 |
| gainerror (iY = -4 uA) | -99.31 | -99.96 | -71.88 | -83.97 | -99.95 |
| nonlinearity (iY = -4 uA) | 0.1914 | 0.005633 | 5.861 | 3.803 | 0.008274 |
| offset*1e3 (iY = -4 uA) | 5.546e-09 | -3.787e-09 | -2.578e-06 | 5.523e-08 | 1.385e-08 |
| qlow (iY = -4 uA) | 0.0001373 | 5.156e-05 | -0.002479 | -0.00186 | 5.833e-05 |
| llow (iY = -4 uA) | 0.7856 | 0.6799 | 0.8974 | 0.8494 | 0.734 |
| cmlow (iY = -4 uA) | 1.42 | 1.571 | 1.279 | 1.269 | 1.583 |
| cmhigh (iY = -4 uA) | 1.42 | 1.571 | 1.279 | 1.269 | 1.583 |
| feed | 5.572e-08 | 3.936e-08 | 5.002e-07 | 3.052e-07 | 4.9e-08 |
| qlow (iY = 0 uA) | 0.0003495 | 7.374e-05 | 0.009016 | 0.005005 | 8.363e-05 |
| llow (iY = 0 uA) | 0.7857 | 0.6799 | 0.9037 | 0.8533 | 0.734 |
| fullscale (iY = 4 uA) | 0.0054 | 0.0002648 | 0.1869 | 0.1106 | 0.0003696 |
| idealscale (iY = 4 uA) | 0.5023 | 0.5535 | 0.4561 | 0.4526 | 0.5578 |
| gainerror (iY = 4 uA) | -99.31 | -99.96 | -71.88 | -83.97 | -99.95 |
| nonlinearity (iY = 4 uA) | 0.1914 | 0.005633 | 5.861 | 3.803 | 0.008274 |
| offset*1e3 (iY = 4 uA) | -1.352e-09 | -2.929e-09 | 6.791e-08 | -5.498e-09 | 2.779e-08 |
| qlow (iY = 4 uA) | 0.0001373 | 5.156e-05 | -0.002479 | -0.00186 | 5.833e-05 |
| llow (iY = 4 uA) | 0.7856 | 0.6799 | 0.8974 | 0.8494 | 0.734 |
| cmlow (iY = 4 uA) | 1.42 | 1.571 | 1.279 | 1.269 | 1.583 |
| cmhigh (iY = 4 uA) | 1.42 | 1.571 | 1.279 | 1.269 | 1.583 |
| fullscale (iY = 8 uA) | 0.01078 | 0.0005289 | 0.3785 | 0.223 | 0.0007382 |
| idealscale (iY = 8 uA) | 1.005 | 1.107 | 0.9122 | 0.9052 | 1.116 |
| gainerror (iY = 8 uA) | -99.31 | -99.96 | -71.73 | -83.92 | -99.95 |
| nonlinearity (iY = 8 uA) | 0.382 | 0.01125 | 12.06 | 7.744 | 0.01652 |
| offset*1e3 (iY = 8 uA) | 4.62e-09 | -6.397e-09 | 8.092e-08 | -9.063e-10 | -1.095e-05 |
| qlow (iY = 8 uA) | -0.0001556 | 2.43e-05 | -0.01467 | -0.009119 | 2.576e-05 |
| llow (iY = 8 uA) | 0.7854 | 0.68 | 0.8912 | 0.8456 | 0.7341 |
| cmlow (iY = 8 uA) | 1.42 | 1.571 | 1.279 | 1.269 | 1.583 |
| cmhigh (iY = 8 uA) | 1.42 | 1.571 | 1.279 | 1.269 | 1.583 |
| lowgain (iX = +8 uA, iY = 0 uA) | 1.35 | 0.06621 | 46.68 | 27.62 | 0.0924 |
| bandwidth/1e3 (iX = +8 uA, iY = 0 uA) | 907.9 | 857.1 | 860.1 | 905.8 | 850.9 |
| lowgain (iX = +8 uA, iY = 4 uA) | 1.349 | 0.0662 | 47.04 | 27.8 | 0.09239 |
| bandwidth/1e3 (iX = +8 uA, iY = 4 uA) | 811.3 | 789.3 | 739.5 | 778.3 | 784 |
| lowgain (iX = +8 uA, iY = -4 uA) | 1.349 | 0.0662 | 47.04 | 27.8 | 0.09239 |
| bandwidth/1e3 (iX = +8 uA, iY = -4 uA) | 811.3 | 789.3 | 739.5 | 778.3 | 784 |
| lowgain (iX = +8 uA, iY = 8 uA) | 1.336 | 0.0656 | 48.68 | 28.36 | 0.09157 |
| bandwidth/1e3 (iX = +8 uA, iY = 8 uA) | 358.2 | 408.9 | 288.2 | 302.7 | 407.8 |
| lowgain (iX = +8 uA, iY = -8 uA) | 1.336 | 0.0656 | 48.68 | 28.36 | 0.09157 |
| bandwidth/1e3 (iX = +8 uA, iY = -8 uA) | 358.2 | 408.9 | 288.2 | 302.7 | 407.8 |
| v(xout.hp)-v(outp) | 1.547 | 1.243 | 1.71 | 1.71 | 1.314 |
| v(xout.hn)-v(outn) | 1.557 | 1.243 | 2.064 | 1.918 | 1.314 |
| v(xout.fp)-v(dp) | 1.487 | 1.354 | 1.527 | 1.549 | 1.378 |
| v(xout.fn)-v(dn) | 1.494 | 1.355 | 1.75 | 1.681 | 1.379 |
| status | runs | runs | runs | runs | runs |

## gm

| Figure | tt | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| rdeg | 1.256e+05 | 1.384e+05 | 1.14e+05 | 1.131e+05 | 1.395e+05 |
| idd | 0.0001132 | 0.000113 | 0.0001133 | 0.0001132 | 0.0001132 |
| i(vmp) | 2.685e-05 | 2.678e-05 | 2.684e-05 | 2.683e-05 | 2.686e-05 |
| i(vmn) | 2.685e-05 | 2.678e-05 | 2.684e-05 | 2.683e-05 | 2.686e-05 |
| v(xgm.sp) | 2.657 | 2.796 | 2.473 | 2.557 | 2.713 |
| v(xgm.dp) | 1.222 | 1.25 | 1.185 | 1.224 | 1.213 |
| gm_err_m1 | 0.9913 | 0.9838 | 0.9897 | 0.988 | 0.9933 |
| gm_err_m05 | 0.9915 | 0.9856 | 0.9902 | 0.9888 | 0.9934 |
| gm_err_p05 | 0.9915 | 0.9856 | 0.9902 | 0.9888 | 0.9934 |
| gm_err_p1 | 0.9913 | 0.9838 | 0.9897 | 0.988 | 0.9933 |
| sum_err_max | 1.797 | 1.79 | 1.796 | 1.795 | 1.798 |
| vsd_source_min | 1.845 | 1.206 | 1.529 | 1.445 | 2.289 |
| vsd_upper_min | 0.7599 | 0.7446 | 0.7744 | 0.7737 | 0.7486 |
| vsd_cascode_min | 1.085 | 0.4613 | 0.7544 | 0.6718 | 1.54 |
| vsd_follower_min | 0.8169 | 0.9587 | 0.6237 | 0.666 | 0.9142 |
| ig_m15 | -4.755e-05 | -4.29e-05 | -5.229e-05 | -5.262e-05 | -4.287e-05 |
| ig_p15 | 4.755e-05 | 4.29e-05 | 5.229e-05 | 5.262e-05 | 4.287e-05 |
| ig_m2 | -5.675e-05 | -5.435e-05 | -5.717e-05 | -5.715e-05 | -5.503e-05 |
| ig_p2 | 5.675e-05 | 5.435e-05 | 5.717e-05 | 5.715e-05 | 5.503e-05 |
| step_min | 7.278e-08 | 9.085e-08 | 2.492e-08 | 1.972e-08 | 1.058e-07 |
| f3db | 1.218e+06 | 1.386e+06 | 9.948e+05 | 9.674e+05 | 1.443e+06 |
| g0 | 3.172e-05 | 2.87e-05 | 3.491e-05 | 3.516e-05 | 2.859e-05 |
| status | runs | runs | runs | runs | runs |

## dc

| Figure | tt | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| gain_error_pct | -1.546 | -1.386 | -2.292 | -2.204 | -1.391 |
| nonlinearity_pct | 0.2671 | 0.3069 | 0.1741 | 0.2023 | 0.2973 |
| quad_vds_min_v | 0.3143 | 0.3398 | 0.2853 | 0.2912 | 0.3311 |
| cascode_vds_min_v | 1.716 | 1.089 | 1.384 | 1.296 | 2.176 |
| status | runs | misses nonlinearity_stretch (0.307 % of FS, stretch goal) | runs | runs | runs |
