# Mismatch runs of 200 samples

Written by `make mc200` on 2026-12-25, with the extracted core. The sign-off holds the
feedthrough to 3 sigma of 30 samples at tt. These runs repeat the mc testbench with 200 fixed-seed
samples at tt and at ss_cold, where the weak-inversion offsets of the core weigh most.

## tt

`signoff sim signoff/nowlan_quad.toml mc --corner tt --samples 200` printed:

    mc tt mismatch: feedthrough_pct=-1.6228..1.8174(sigma 0.809)
    row feedthrough, met on the schematic: 2.433038 % of FS (at least -3, at most 3) at tt, 3sigma of 200 samples; 2 values from -2.4187 to 2.433

## ss_cold

`signoff sim signoff/nowlan_quad.toml mc --corner ss_cold --samples 200` printed:

    mc ss_cold mismatch: feedthrough_pct=-1.9378..2.1029(sigma 0.96)
    row feedthrough, met on the schematic: -2.881412 % of FS (at least -3, at most 3) at ss_cold, 3sigma of 200 samples; 2 values from -2.8814 to 2.8806
