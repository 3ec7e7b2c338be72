# Mismatch run of 200 samples

Written by `make mc200` from `signoff sim signoff/nowlan_quad.toml mc --corner tt --samples 200`
on the schematic, 2026-12-24. The command printed:

    mc tt mismatch: feedthrough_pct=-2.2604..1.7192(sigma 0.911)
    row feedthrough, met on the schematic: 2.759026 % of FS (at least -3, at most 3) at tt, 3sigma of 200 samples; 2 values from -2.7048 to 2.759
