# Mismatch runs of 200 samples

Written by `make mc200` on 2026-12-25, with the extracted core. The sign-off holds the
feedthrough to 3 sigma of 30 samples at tt. These runs repeat the mc testbench with 200 fixed-seed
samples at tt and at ss_cold, where the weak-inversion offsets of the core weigh most.

## tt

`signoff sim signoff/nowlan_quad.toml mc --corner tt --samples 200` printed:

    mc tt mismatch: feedthrough_pct=-1.5719..1.3215(sigma 0.74)
    row feedthrough, met on the schematic: -2.235102 % of FS (at least -3, at most 3) at tt, 3sigma of 200 samples; 2 values from -2.2351 to 2.2051

## ss_cold

`signoff sim signoff/nowlan_quad.toml mc --corner ss_cold --samples 200` printed:

    mc ss_cold mismatch: feedthrough_pct=-1.8837..1.5479(sigma 0.866)
    row feedthrough, met on the schematic: -2.61397 % of FS (at least -3, at most 3) at ss_cold, 3sigma of 200 samples; 2 values from -2.614 to 2.584
