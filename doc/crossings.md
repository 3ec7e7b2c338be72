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
| t_ramp | 1.009e-05 | 1.407e-05 | 9.933e-06 | 9.932e-06 | 1.131e-05 |
| t_en | 8.621e-05 | 8.942e-05 | 8.444e-05 | 8.504e-05 | 8.752e-05 |
| idd_off | -7.444e-09 | -5.635e-09 | -8.393e-09 | -5.581e-09 | -6.093e-09 |
| pb_off | 5 | 4.5 | 4.5 | 4.5 | 5.5 |
| pc_off | 5 | 4.5 | 4.5 | 4.5 | 5.5 |
| nc_off | -1.676e-06 | 3.556e-06 | -1.762e-07 | -6.803e-07 | -9.867e-06 |
| status | runs | runs | runs | runs | runs |

## core

| Figure | tt | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| ru | 1.256e+04 | 1.384e+04 | 1.14e+04 | 1.131e+04 | 1.395e+04 |
| rload | 7.535e+04 | 8.303e+04 | 6.841e+04 | 6.789e+04 | 8.367e+04 |
| v(sx) | 0.6417 | 0.6399 | 0.6421 | 0.6416 | 0.6424 |
| v(sy) | 0.3486 | 0.3478 | 0.3486 | 0.3483 | 0.349 |
| v(tail) | 0.3481 | 0.3472 | 0.3483 | 0.3479 | 0.3486 |
| v(dp) | 1.003 | 1.012 | 0.9888 | 0.9929 | 1.01 |
| v(xout.fp) | 3.006 | 2.385 | 2.662 | 2.576 | 3.47 |
| v(outp) | 1.426 | 1.426 | 1.426 | 1.427 | 1.427 |
| v(outn) | 1.426 | 1.426 | 1.426 | 1.427 | 1.427 |
| (i(vtail)/iee - 1)*100 | -1.412e-06 | -1.979e-06 | -1.414e-06 | 1.04e-06 | 1.26e-06 |
| i(vdp)*1e6 | 18.93 | 17.18 | 20.85 | 21.01 | 17.05 |
| i(vdn)*1e6 | 18.93 | 17.18 | 20.85 | 21.01 | 17.05 |
| ilevels*1e6 | 7.614 | 6.888 | 8.374 | 8.415 | 6.892 |
| iout*1e6 | 79.54 | 72.18 | 87.61 | 88.32 | 71.65 |
| (ilevels+iout)*1e6 | 87.16 | 79.07 | 95.99 | 96.73 | 78.55 |
| fullscale (iY = -8 uA) | -1.001 | -1.222 | -0.8212 | -0.8104 | -1.232 |
| idealscale (iY = -8 uA) | -1.002 | -1.222 | -0.8256 | -0.8141 | -1.233 |
| gainerror (iY = -8 uA) | 0.1965 | 0.3272 | -0.3752 | -0.2827 | 0.277 |
| nonlinearity (iY = -8 uA) | 0.2664 | 0.4426 | 0.1263 | 0.1374 | 0.4362 |
| offset*1e3 (iY = -8 uA) | -4.971e-08 | -1.991e-07 | -1.539e-08 | -2.654e-08 | 7.535e-08 |
| qlow (iY = -8 uA) | 0.3131 | 0.3285 | 0.2912 | 0.2962 | 0.3241 |
| llow (iY = -8 uA) | 0.274 | 0.2758 | 0.2705 | 0.2703 | 0.277 |
| cmlow (iY = -8 uA) | 1.426 | 1.426 | 1.426 | 1.427 | 1.427 |
| cmhigh (iY = -8 uA) | 1.426 | 1.426 | 1.426 | 1.427 | 1.427 |
| fullscale (iY = -4 uA) | -0.4999 | -0.6105 | -0.41 | -0.4047 | -0.6153 |
| idealscale (iY = -4 uA) | -0.5008 | -0.6112 | -0.4128 | -0.4071 | -0.6163 |
| gainerror (iY = -4 uA) | 0.09434 | 0.2544 | -0.5188 | -0.4174 | 0.2014 |
| nonlinearity (iY = -4 uA) | 0.1353 | 0.2255 | 0.06628 | 0.06987 | 0.2222 |
| offset*1e3 (iY = -4 uA) | -2.037e-07 | -4.937e-08 | 7.493e-08 | 2.083e-07 | 4.159e-07 |
| qlow (iY = -4 uA) | 0.339 | 0.3522 | 0.3206 | 0.3254 | 0.3477 |
| llow (iY = -4 uA) | 0.2829 | 0.2832 | 0.2814 | 0.2812 | 0.2845 |
| cmlow (iY = -4 uA) | 1.426 | 1.426 | 1.426 | 1.427 | 1.427 |
| cmhigh (iY = -4 uA) | 1.426 | 1.426 | 1.426 | 1.427 | 1.427 |
| feed | 2.116e-06 | 1.717e-06 | 1.603e-06 | 7.61e-07 | 2.032e-06 |
| qlow (iY = 0 uA) | 0.3615 | 0.3726 | 0.3463 | 0.3511 | 0.3679 |
| llow (iY = 0 uA) | 0.2935 | 0.2923 | 0.2942 | 0.2939 | 0.2936 |
| fullscale (iY = 4 uA) | 0.4999 | 0.6105 | 0.41 | 0.4047 | 0.6153 |
| idealscale (iY = 4 uA) | 0.5008 | 0.6112 | 0.4128 | 0.4071 | 0.6163 |
| gainerror (iY = 4 uA) | 0.09434 | 0.2544 | -0.5188 | -0.4174 | 0.2014 |
| nonlinearity (iY = 4 uA) | 0.1353 | 0.2255 | 0.06628 | 0.06987 | 0.2222 |
| offset*1e3 (iY = 4 uA) | 1.099e-07 | -2.479e-08 | 1.613e-08 | -1.722e-07 | -3.088e-07 |
| qlow (iY = 4 uA) | 0.339 | 0.3522 | 0.3206 | 0.3254 | 0.3477 |
| llow (iY = 4 uA) | 0.2829 | 0.2832 | 0.2814 | 0.2812 | 0.2845 |
| cmlow (iY = 4 uA) | 1.426 | 1.426 | 1.426 | 1.427 | 1.427 |
| cmhigh (iY = 4 uA) | 1.426 | 1.426 | 1.426 | 1.427 | 1.427 |
| fullscale (iY = 8 uA) | 1.001 | 1.222 | 0.8212 | 0.8104 | 1.232 |
| idealscale (iY = 8 uA) | 1.002 | 1.222 | 0.8256 | 0.8141 | 1.233 |
| gainerror (iY = 8 uA) | 0.1965 | 0.3272 | -0.3752 | -0.2827 | 0.277 |
| nonlinearity (iY = 8 uA) | 0.2664 | 0.4426 | 0.1263 | 0.1374 | 0.4362 |
| offset*1e3 (iY = 8 uA) | 2.557e-07 | 1.481e-07 | 3.175e-06 | 6.568e-08 | 2.361e-07 |
| qlow (iY = 8 uA) | 0.3131 | 0.3285 | 0.2912 | 0.2962 | 0.3241 |
| llow (iY = 8 uA) | 0.274 | 0.2758 | 0.2705 | 0.2703 | 0.277 |
| cmlow (iY = 8 uA) | 1.426 | 1.426 | 1.426 | 1.427 | 1.427 |
| cmhigh (iY = 8 uA) | 1.426 | 1.426 | 1.426 | 1.427 | 1.427 |
| lowgain (iX = +8 uA, iY = 0 uA) | 124.9 | 152.6 | 102.4 | 101.1 | 153.8 |
| bandwidth/1e3 (iX = +8 uA, iY = 0 uA) | 815.2 | 782.2 | 827.9 | 832.7 | 777 |
| lowgain (iX = +8 uA, iY = 4 uA) | 125.1 | 152.7 | 102.6 | 101.3 | 153.9 |
| bandwidth/1e3 (iX = +8 uA, iY = 4 uA) | 770.6 | 735.9 | 788.6 | 792.8 | 732.1 |
| lowgain (iX = +8 uA, iY = -4 uA) | 125.1 | 152.7 | 102.6 | 101.3 | 153.9 |
| bandwidth/1e3 (iX = +8 uA, iY = -4 uA) | 770.6 | 735.9 | 788.6 | 792.8 | 732.1 |
| lowgain (iX = +8 uA, iY = 8 uA) | 125.5 | 153.1 | 103.1 | 101.7 | 154.3 |
| bandwidth/1e3 (iX = +8 uA, iY = 8 uA) | 614.6 | 569.1 | 651.7 | 652.8 | 566.6 |
| lowgain (iX = +8 uA, iY = -8 uA) | 125.5 | 153.1 | 103.1 | 101.7 | 154.3 |
| bandwidth/1e3 (iX = +8 uA, iY = -8 uA) | 614.6 | 569.1 | 651.7 | 652.8 | 566.6 |
| v(xout.hp)-v(outp) | 3.588 | 0.8418 | 1.314 | 1.233 | 3.793 |
| v(xout.hn)-v(outn) | 3.563 | 2.012 | 2.086 | 1.994 | 3.752 |
| v(xout.fp)-v(dp) | 2.379 | 1.02 | 1.431 | 1.345 | 2.384 |
| v(xout.fn)-v(dn) | 2.391 | 1.731 | 1.916 | 1.822 | 2.386 |
| status | runs | runs | runs | runs | runs |

## gm

| Figure | tt | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| rdeg | 1.256e+05 | 1.384e+05 | 1.14e+05 | 1.131e+05 | 1.395e+05 |
| idd | 0.0001127 | 0.0001021 | 0.0001241 | 0.000125 | 0.0001015 |
| i(vmp) | 2.672e-05 | 2.42e-05 | 2.943e-05 | 2.965e-05 | 2.409e-05 |
| i(vmn) | 2.672e-05 | 2.42e-05 | 2.943e-05 | 2.965e-05 | 2.409e-05 |
| v(xgm.sp) | 2.656 | 2.788 | 2.482 | 2.567 | 2.705 |
| v(xgm.dp) | 1.221 | 1.232 | 1.213 | 1.254 | 1.194 |
| gm_err_m1 | -0.004363 | -0.007341 | -0.005348 | -0.006415 | -0.00338 |
| gm_err_m05 | -0.004244 | -0.006656 | -0.005073 | -0.005886 | -0.003318 |
| gm_err_p05 | -0.004244 | -0.006656 | -0.005073 | -0.005886 | -0.003318 |
| gm_err_p1 | -0.004363 | -0.007341 | -0.005348 | -0.006415 | -0.00338 |
| sum_err_max | 7.874e-05 | 0.0008373 | 0.0003152 | 0.0007075 | 9.959e-05 |
| vsd_source_min | 1.846 | 1.213 | 1.52 | 1.435 | 2.296 |
| vsd_upper_min | 0.76 | 0.617 | 0.9443 | 0.9668 | 0.6066 |
| vsd_cascode_min | 1.086 | 0.5963 | 0.5752 | 0.4685 | 1.69 |
| vsd_follower_min | 0.8174 | 0.9659 | 0.6111 | 0.6523 | 0.922 |
| ig_m15 | -4.755e-05 | -4.296e-05 | -5.229e-05 | -5.261e-05 | -4.287e-05 |
| ig_p15 | 4.755e-05 | 4.296e-05 | 5.229e-05 | 5.261e-05 | 4.287e-05 |
| ig_m2 | -5.655e-05 | -5.102e-05 | -6.135e-05 | -6.177e-05 | -5.114e-05 |
| ig_p2 | 5.655e-05 | 5.102e-05 | 6.135e-05 | 6.177e-05 | 5.114e-05 |
| step_min | 6.987e-08 | 6.021e-08 | 5.8e-08 | 5.73e-08 | 6.407e-08 |
| f3db | 1.302e+06 | 1.456e+06 | 1.101e+06 | 1.096e+06 | 1.461e+06 |
| g0 | 3.172e-05 | 2.872e-05 | 3.491e-05 | 3.515e-05 | 2.859e-05 |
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
| gain_error_pct | -1.547 | -1.386 | -2.309 | -2.244 | -1.401 |
| nonlinearity_pct | 0.2671 | 0.3069 | 0.1739 | 0.2019 | 0.2972 |
| quad_vds_min_v | 0.3143 | 0.3398 | 0.285 | 0.291 | 0.3311 |
| cascode_vds_min_v | 1.716 | 1.089 | 1.384 | 1.296 | 2.176 |
| status | runs | misses nonlinearity_stretch (0.307 % of FS, stretch goal) | runs | runs | runs |
