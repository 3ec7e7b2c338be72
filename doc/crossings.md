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
| v(sx) | 0.6457 | 0.7114 | 0.5865 | 0.5819 | 0.717 |
| v(sy) | 0.3506 | 0.3864 | 0.3183 | 0.3158 | 0.3894 |
| v(tail) | 0.3502 | 0.386 | 0.3181 | 0.3154 | 0.389 |
| v(dp) | 1.019 | 0.9421 | 1.118 | 1.062 | 0.9985 |
| v(xout.fp) | 3.001 | 2.291 | 2.744 | 2.664 | 3.369 |
| v(outp) | 1.433 | 1.581 | 1.298 | 1.289 | 1.592 |
| v(outn) | 1.433 | 1.581 | 1.298 | 1.289 | 1.592 |
| (i(vtail)/iee - 1)*100 | -1.023 | -0.8632 | -1.277 | -1.246 | -0.9203 |
| i(vdp)*1e6 | 19.02 | 19.04 | 18.98 | 18.98 | 19.03 |
| i(vdn)*1e6 | 19.02 | 19.04 | 18.98 | 18.98 | 19.03 |
| ilevels*1e6 | 7.65 | 7.624 | 7.637 | 7.617 | 7.682 |
| iout*1e6 | 79.92 | 80 | 79.77 | 79.79 | 79.98 |
| (ilevels+iout)*1e6 | 87.57 | 87.63 | 87.41 | 87.41 | 87.67 |
| fullscale (iY = -8 uA) | -0.9939 | -1.098 | -0.8946 | -0.8884 | -1.107 |
| idealscale (iY = -8 uA) | -1.005 | -1.107 | -0.9122 | -0.9052 | -1.116 |
| gainerror (iY = -8 uA) | -0.8102 | -0.5575 | -1.714 | -1.633 | -0.5197 |
| nonlinearity (iY = -8 uA) | 0.2665 | 0.2491 | 0.1923 | 0.1972 | 0.3099 |
| offset*1e3 (iY = -8 uA) | 4.923e-08 | -4.657e-08 | -4.129e-07 | 1.435e-07 | -1.448e-07 |
| qlow (iY = -8 uA) | 0.3255 | 0.1934 | 0.4678 | 0.4161 | 0.2443 |
| llow (iY = -8 uA) | 0.2761 | 0.3095 | 0.2441 | 0.2418 | 0.3123 |
| cmlow (iY = -8 uA) | 1.433 | 1.581 | 1.299 | 1.289 | 1.593 |
| cmhigh (iY = -8 uA) | 1.433 | 1.581 | 1.299 | 1.289 | 1.593 |
| fullscale (iY = -4 uA) | -0.4964 | -0.549 | -0.4463 | -0.4433 | -0.5531 |
| idealscale (iY = -4 uA) | -0.5023 | -0.5535 | -0.4561 | -0.4526 | -0.5578 |
| gainerror (iY = -4 uA) | -0.9083 | -0.598 | -1.923 | -1.839 | -0.5608 |
| nonlinearity (iY = -4 uA) | 0.1352 | 0.127 | 0.09933 | 0.09984 | 0.1575 |
| offset*1e3 (iY = -4 uA) | 4.903e-06 | -2.727e-08 | 9.529e-08 | -9.031e-08 | -1.087e-07 |
| qlow (iY = -4 uA) | 0.3511 | 0.2138 | 0.5013 | 0.4497 | 0.2644 |
| llow (iY = -4 uA) | 0.2849 | 0.3164 | 0.2558 | 0.2535 | 0.3192 |
| cmlow (iY = -4 uA) | 1.433 | 1.581 | 1.298 | 1.289 | 1.592 |
| cmhigh (iY = -4 uA) | 1.433 | 1.581 | 1.298 | 1.289 | 1.592 |
| feed | 1.457e-06 | 1.253e-06 | 9.548e-07 | 1.099e-06 | 1.167e-06 |
| qlow (iY = 0 uA) | 0.3734 | 0.2315 | 0.5302 | 0.4788 | 0.282 |
| llow (iY = 0 uA) | 0.2955 | 0.3246 | 0.2697 | 0.2674 | 0.3274 |
| fullscale (iY = 4 uA) | 0.4964 | 0.549 | 0.4463 | 0.4433 | 0.5531 |
| idealscale (iY = 4 uA) | 0.5023 | 0.5535 | 0.4561 | 0.4526 | 0.5578 |
| gainerror (iY = 4 uA) | -0.9083 | -0.598 | -1.923 | -1.839 | -0.5608 |
| nonlinearity (iY = 4 uA) | 0.1352 | 0.127 | 0.09933 | 0.09984 | 0.1575 |
| offset*1e3 (iY = 4 uA) | 4.774e-06 | -4.118e-08 | -3.11e-07 | -1.886e-07 | -1.167e-07 |
| qlow (iY = 4 uA) | 0.3511 | 0.2138 | 0.5013 | 0.4497 | 0.2644 |
| llow (iY = 4 uA) | 0.2849 | 0.3164 | 0.2558 | 0.2535 | 0.3192 |
| cmlow (iY = 4 uA) | 1.433 | 1.581 | 1.298 | 1.289 | 1.592 |
| cmhigh (iY = 4 uA) | 1.433 | 1.581 | 1.298 | 1.289 | 1.592 |
| fullscale (iY = 8 uA) | 0.9939 | 1.098 | 0.8946 | 0.8884 | 1.107 |
| idealscale (iY = 8 uA) | 1.005 | 1.107 | 0.9122 | 0.9052 | 1.116 |
| gainerror (iY = 8 uA) | -0.8102 | -0.5575 | -1.714 | -1.633 | -0.5197 |
| nonlinearity (iY = 8 uA) | 0.2665 | 0.2491 | 0.1923 | 0.1972 | 0.3099 |
| offset*1e3 (iY = 8 uA) | 9.3e-08 | 4.959e-08 | -4.869e-09 | -1.376e-07 | 1.839e-07 |
| qlow (iY = 8 uA) | 0.3255 | 0.1934 | 0.4678 | 0.4161 | 0.2443 |
| llow (iY = 8 uA) | 0.2761 | 0.3095 | 0.2441 | 0.2418 | 0.3123 |
| cmlow (iY = 8 uA) | 1.433 | 1.581 | 1.299 | 1.289 | 1.593 |
| cmhigh (iY = 8 uA) | 1.433 | 1.581 | 1.299 | 1.289 | 1.593 |
| lowgain (iX = +8 uA, iY = 0 uA) | 124.1 | 137.2 | 111.5 | 110.7 | 138.3 |
| bandwidth/1e3 (iX = +8 uA, iY = 0 uA) | 816.6 | 799.7 | 796.8 | 798.2 | 796.3 |
| lowgain (iX = +8 uA, iY = 4 uA) | 124.2 | 137.3 | 111.7 | 111 | 138.3 |
| bandwidth/1e3 (iX = +8 uA, iY = 4 uA) | 772.6 | 766.9 | 748.9 | 749.2 | 764 |
| lowgain (iX = +8 uA, iY = -4 uA) | 124.2 | 137.3 | 111.7 | 111 | 138.3 |
| bandwidth/1e3 (iX = +8 uA, iY = -4 uA) | 772.6 | 766.9 | 748.9 | 749.2 | 764 |
| lowgain (iX = +8 uA, iY = 8 uA) | 124.6 | 137.5 | 112.5 | 111.7 | 138.5 |
| bandwidth/1e3 (iX = +8 uA, iY = 8 uA) | 618.9 | 647.9 | 575.2 | 570.5 | 646.4 |
| lowgain (iX = +8 uA, iY = -8 uA) | 124.6 | 137.5 | 112.5 | 111.7 | 138.5 |
| bandwidth/1e3 (iX = +8 uA, iY = -8 uA) | 618.9 | 647.9 | 575.2 | 570.5 | 646.4 |
| v(xout.hp)-v(outp) | 1.065 | 0.704 | 1.447 | 1.377 | 0.771 |
| v(xout.hn)-v(outn) | 2.01 | 1.759 | 2.283 | 2.206 | 1.835 |
| v(xout.fp)-v(dp) | 1.194 | 1.032 | 1.362 | 1.341 | 1.054 |
| v(xout.fn)-v(dn) | 1.775 | 1.669 | 1.892 | 1.866 | 1.695 |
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
| gm_err_m1 | -0.004369 | -0.00809 | -0.005159 | -0.006016 | -0.003333 |
| gm_err_m05 | -0.004251 | -0.007188 | -0.004912 | -0.005582 | -0.003288 |
| gm_err_p05 | -0.004251 | -0.007188 | -0.004912 | -0.005582 | -0.003288 |
| gm_err_p1 | -0.004369 | -0.00809 | -0.005159 | -0.006016 | -0.003333 |
| sum_err_max | 0.001281 | 0.004811 | 0.001554 | 0.002335 | 0.000709 |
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

## zconv

| Figure | tt | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| unit_pb_ua | 1.911 | 1.734 | 2.106 | 2.122 | 1.723 |
| match_z12_pct | 0.0005232 | 0 | -0.01995 | -0.007541 | 0.005223 |
| track_z08_pct | 0.03845 | 0.001441 | -0.001662 | 0.001885 | 0.2269 |
| track_z04_pct | 0.289 | 0.03136 | 0.1682 | 0.1164 | 1.035 |
| status | runs | runs | runs | runs | runs |

## dc

| Figure | tt | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| gain_error_pct | -1.547 | -1.386 | -2.253 | -2.188 | -1.401 |
| nonlinearity_pct | 0.2671 | 0.3069 | 0.1743 | 0.2024 | 0.2972 |
| quad_vds_min_v | 0.3143 | 0.3398 | 0.2853 | 0.2912 | 0.3311 |
| cascode_vds_min_v | 1.716 | 1.089 | 1.384 | 1.296 | 2.176 |
| status | runs | misses nonlinearity_stretch (0.307 % of FS, stretch goal) | runs | runs | runs |
