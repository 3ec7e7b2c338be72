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
| nc_on | 2.231 | 2.33 | 2.102 | 2.172 | 2.262 |
| ncsrc_on | 1.049 | 1.049 | 1.049 | 1.049 | 1.049 |
| idd_on | -2.868e-05 | -2.603e-05 | -3.16e-05 | -3.184e-05 | -2.585e-05 |
| t_ramp | 1.036e-05 | 1.449e-05 | 9.931e-06 | 9.928e-06 | 1.164e-05 |
| t_en | 8.651e-05 | 8.985e-05 | 8.47e-05 | 8.533e-05 | 8.785e-05 |
| idd_off | -8.225e-09 | -6.522e-09 | -8.973e-09 | -6.125e-09 | -6.876e-09 |
| pb_off | 5 | 4.5 | 4.5 | 4.5 | 5.5 |
| pc_off | 5 | 4.5 | 4.5 | 4.5 | 5.5 |
| nc_off | 3.931e-06 | 1.651e-07 | 1.423e-06 | 8.859e-07 | 2.73e-06 |
| status | runs | runs | runs | runs | runs |

## core

| Figure | tt | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| ru | 1.256e+04 | 1.384e+04 | 1.14e+04 | 1.131e+04 | 1.395e+04 |
| rload | 7.535e+04 | 8.303e+04 | 6.841e+04 | 6.789e+04 | 8.367e+04 |
| v(sx) | 0.6484 | 0.7145 | 0.5888 | 0.5843 | 0.72 |
| v(sy) | 0.351 | 0.3868 | 0.3187 | 0.3162 | 0.3898 |
| v(tail) | 0.3886 | 0.416 | 0.3683 | 0.3658 | 0.4189 |
| v(dp) | 1.029 | 0.9484 | 1.131 | 1.075 | 1.006 |
| v(xout.fp) | 2.113 | 1.253 | 2.063 | 1.892 | 2.421 |
| v(outp) | 1.44 | 1.587 | 1.307 | 1.297 | 1.6 |
| v(outn) | 1.44 | 1.587 | 1.307 | 1.297 | 1.6 |
| (i(vtail)/iee - 1)*100 | -0.8281 | -0.8334 | -0.8487 | -0.9105 | -0.7245 |
| i(vdp)*1e6 | 15.27 | 15.27 | 15.27 | 15.26 | 15.29 |
| i(vdn)*1e6 | 15.27 | 15.27 | 15.27 | 15.26 | 15.29 |
| ilevels*1e6 | 15.36 | 15.36 | 15.36 | 15.36 | 15.37 |
| iout*1e6 | 68.77 | 68.78 | 68.75 | 68.72 | 68.82 |
| (ilevels+iout)*1e6 | 84.13 | 84.14 | 84.11 | 84.08 | 84.19 |
| fullscale (iY = -8 uA) | -0.9887 | -1.082 | -0.8975 | -0.8906 | -1.1 |
| idealscale (iY = -8 uA) | -1.005 | -1.107 | -0.9122 | -0.9052 | -1.116 |
| gainerror (iY = -8 uA) | -1.461 | -1.962 | -1.511 | -1.517 | -1.292 |
| nonlinearity (iY = -8 uA) | 0.1293 | 0.3563 | 0.08383 | 0.08308 | 0.136 |
| offset*1e3 (iY = -8 uA) | -1.589e-07 | 2.296e-07 | 1.708e-08 | 2.384e-08 | -1.637e-07 |
| qlow (iY = -8 uA) | 0.3071 | 0.1113 | 0.4441 | 0.392 | 0.2294 |
| llow (iY = -8 uA) | 0.2493 | 0.2888 | 0.2078 | 0.2056 | 0.2923 |
| cmlow (iY = -8 uA) | 1.44 | 1.587 | 1.307 | 1.297 | 1.6 |
| cmhigh (iY = -8 uA) | 1.44 | 1.587 | 1.307 | 1.297 | 1.6 |
| fullscale (iY = -4 uA) | -0.4885 | -0.539 | -0.4424 | -0.439 | -0.5444 |
| idealscale (iY = -4 uA) | -0.5023 | -0.5535 | -0.4561 | -0.4526 | -0.5578 |
| gainerror (iY = -4 uA) | -2.627 | -2.572 | -2.912 | -2.915 | -2.278 |
| nonlinearity (iY = -4 uA) | 0.06594 | 0.03363 | 0.04303 | 0.04267 | 0.07615 |
| offset*1e3 (iY = -4 uA) | 1.871e-07 | -2.869e-07 | 2.594e-06 | -2.071e-06 | -8.933e-09 |
| qlow (iY = -4 uA) | 0.3413 | 0.1995 | 0.4893 | 0.4376 | 0.256 |
| llow (iY = -4 uA) | 0.2595 | 0.2974 | 0.2212 | 0.2189 | 0.3003 |
| cmlow (iY = -4 uA) | 1.44 | 1.587 | 1.307 | 1.297 | 1.6 |
| cmhigh (iY = -4 uA) | 1.44 | 1.587 | 1.307 | 1.297 | 1.6 |
| feed | 1.4e-06 | 1.805e-06 | 1.37e-06 | 1.452e-06 | 1.188e-06 |
| qlow (iY = 0 uA) | 0.3683 | 0.2252 | 0.5248 | 0.4733 | 0.2772 |
| llow (iY = 0 uA) | 0.2721 | 0.3072 | 0.2379 | 0.2356 | 0.3101 |
| fullscale (iY = 4 uA) | 0.4885 | 0.539 | 0.4424 | 0.439 | 0.5444 |
| idealscale (iY = 4 uA) | 0.5023 | 0.5535 | 0.4561 | 0.4526 | 0.5578 |
| gainerror (iY = 4 uA) | -2.627 | -2.572 | -2.912 | -2.915 | -2.278 |
| nonlinearity (iY = 4 uA) | 0.06594 | 0.03363 | 0.04303 | 0.04267 | 0.07615 |
| offset*1e3 (iY = 4 uA) | 5.248e-08 | 1.645e-07 | 1.587e-07 | 1.773e-07 | -3.086e-08 |
| qlow (iY = 4 uA) | 0.3413 | 0.1995 | 0.4893 | 0.4376 | 0.256 |
| llow (iY = 4 uA) | 0.2595 | 0.2974 | 0.2212 | 0.2189 | 0.3003 |
| cmlow (iY = 4 uA) | 1.44 | 1.587 | 1.307 | 1.297 | 1.6 |
| cmhigh (iY = 4 uA) | 1.44 | 1.587 | 1.307 | 1.297 | 1.6 |
| fullscale (iY = 8 uA) | 0.9887 | 1.082 | 0.8975 | 0.8906 | 1.1 |
| idealscale (iY = 8 uA) | 1.005 | 1.107 | 0.9122 | 0.9052 | 1.116 |
| gainerror (iY = 8 uA) | -1.461 | -1.962 | -1.511 | -1.517 | -1.292 |
| nonlinearity (iY = 8 uA) | 0.1293 | 0.3563 | 0.08383 | 0.08309 | 0.136 |
| offset*1e3 (iY = 8 uA) | 1.383e-07 | -3.129e-07 | -3.877e-09 | -7.876e-08 | 5.619e-08 |
| qlow (iY = 8 uA) | 0.3071 | 0.1113 | 0.4441 | 0.392 | 0.2294 |
| llow (iY = 8 uA) | 0.2493 | 0.2888 | 0.2078 | 0.2056 | 0.2923 |
| cmlow (iY = 8 uA) | 1.44 | 1.587 | 1.307 | 1.297 | 1.6 |
| cmhigh (iY = 8 uA) | 1.44 | 1.587 | 1.307 | 1.297 | 1.6 |
| lowgain (iX = +8 uA, iY = 0 uA) | 121.7 | 134.4 | 110.1 | 109.3 | 135.7 |
| bandwidth/1e3 (iX = +8 uA, iY = 0 uA) | 707.3 | 719.5 | 657.7 | 658.2 | 718.6 |
| lowgain (iX = +8 uA, iY = 4 uA) | 123 | 135.4 | 111.6 | 110.7 | 136.9 |
| bandwidth/1e3 (iX = +8 uA, iY = 4 uA) | 596 | 631.5 | 546.5 | 545.4 | 625.2 |
| lowgain (iX = +8 uA, iY = -4 uA) | 123 | 135.4 | 111.6 | 110.7 | 136.9 |
| bandwidth/1e3 (iX = +8 uA, iY = -4 uA) | 596 | 631.5 | 546.5 | 545.4 | 625.2 |
| lowgain (iX = +8 uA, iY = 8 uA) | 128.1 | 134.6 | 116.8 | 115.9 | 141.9 |
| bandwidth/1e3 (iX = +8 uA, iY = 8 uA) | 248.4 | 316.9 | 216.7 | 216.4 | 286.9 |
| lowgain (iX = +8 uA, iY = -8 uA) | 128.1 | 134.6 | 116.8 | 115.9 | 141.9 |
| bandwidth/1e3 (iX = +8 uA, iY = -8 uA) | 248.4 | 316.9 | 216.7 | 216.4 | 286.9 |
| v(xout.hp)-v(outp) | 0.441 | 0.05684 | 0.8644 | 0.8007 | 0.09391 |
| v(xout.hn)-v(outn) | 2.048 | 1.773 | 2.346 | 2.273 | 1.851 |
| v(xout.fp)-v(dp) | 0.2776 | 0.03941 | 0.6416 | 0.529 | 0.09541 |
| v(xout.fn)-v(dn) | 0.9092 | 0.6473 | 1.24 | 1.124 | 0.7646 |
| status | runs | runs | runs | runs | runs |

## gm

| Figure | tt | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| rdeg | 1.256e+05 | 1.384e+05 | 1.14e+05 | 1.131e+05 | 1.395e+05 |
| idd | 8.246e-05 | 8.226e-05 | 8.245e-05 | 8.242e-05 | 8.249e-05 |
| i(vmp) | 1.917e-05 | 1.91e-05 | 1.916e-05 | 1.915e-05 | 1.918e-05 |
| i(vmn) | 1.917e-05 | 1.91e-05 | 1.916e-05 | 1.915e-05 | 1.918e-05 |
| v(xgm.sp) | 2.656 | 2.796 | 2.473 | 2.556 | 2.713 |
| v(xgm.dp) | 1.152 | 1.193 | 1.095 | 1.134 | 1.156 |
| gm_err_m1 | 0.9881 | 0.9623 | 0.9854 | 0.9816 | 0.9909 |
| gm_err_m05 | 0.9891 | 0.9773 | 0.9876 | 0.9856 | 0.9913 |
| gm_err_p05 | 0.9891 | 0.9773 | 0.9876 | 0.9856 | 0.9913 |
| gm_err_p1 | 0.9881 | 0.9623 | 0.9854 | 0.9816 | 0.9909 |
| sum_err_max | 0.9964 | 0.9896 | 0.9962 | 0.995 | 0.9975 |
| vsd_source_min | 1.846 | 1.206 | 1.53 | 1.446 | 2.289 |
| vsd_upper_min | 0.7599 | 0.7446 | 0.7744 | 0.7737 | 0.7486 |
| vsd_cascode_min | 1.086 | 0.4616 | 0.7552 | 0.6725 | 1.54 |
| vsd_follower_min | 0.8709 | 1.003 | 0.6916 | 0.7341 | 0.9587 |
| ig_m15 | -4.124e-05 | -3.813e-05 | -4.175e-05 | -4.161e-05 | -4.002e-05 |
| ig_p15 | 4.124e-05 | 3.813e-05 | 4.175e-05 | 4.161e-05 | 4.002e-05 |
| ig_m2 | -4.214e-05 | -3.916e-05 | -4.209e-05 | -4.19e-05 | -4.22e-05 |
| ig_p2 | 4.214e-05 | 3.916e-05 | 4.209e-05 | 4.19e-05 | 4.22e-05 |
| step_min | 5.328e-10 | 2.709e-10 | 6.081e-10 | 5.857e-10 | 6.883e-10 |
| f3db | 1.03e+06 | 1.214e+06 | 8.188e+05 | 8.113e+05 | 1.223e+06 |
| g0 | 3.168e-05 | 2.861e-05 | 3.487e-05 | 3.511e-05 | 2.856e-05 |
| status | runs | runs | runs | runs | runs |

## dc

| Figure | tt | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| gain_error_pct | -2.44 | -2.629 | -2.521 | -2.54 | -2.318 |
| nonlinearity_pct | 0.142 | 0.1823 | 0.06832 | 0.06836 | 0.1771 |
| quad_vds_min_v | 0.309 | 0.2906 | 0.278 | 0.2777 | 0.331 |
| status | runs | runs | runs | runs | runs |
