# Mismatch runs

Written by `make mc200` on 2026-12-25, with gmx, gm, core and out extracted. The sign-off holds the
feedthrough to 3 sigma of 30 samples at tt. These runs repeat the mc testbench with 200 fixed-seed
samples at tt and at ss_cold, where the weak-inversion offsets of the core weigh most.

## tt

`signoff sim signoff/nowlan_quad.toml mc --corner tt --samples 200` printed:

    mc tt mismatch: feedthrough_pct=-1.8903..1.4447(sigma 0.782)
    row feedthrough, met on the schematic: 2.354472 % of FS (at least -3, at most 3) at tt, 3sigma of 200 samples; 2 values from -2.3392 to 2.3545

## ss_cold

`signoff sim signoff/nowlan_quad.toml mc --corner ss_cold --samples 200` printed:

    mc ss_cold mismatch: feedthrough_pct=-2.2641..1.8207(sigma 0.94)
    row feedthrough, met on the schematic: 2.819217 % of FS (at least -3, at most 3) at ss_cold, 3sigma of 200 samples; 2 values from -2.819 to 2.8192

## Divider feedthrough at Z = 0.4 V

In divider mode each input is held within +-FS Z / 1.2 V, so at Z = 0.4 V the feedthrough
points drive X or Y to +-FS/3 (0.333 V) with the other input at zero. Z = 0.4 V is the
lowest Z, where the inputs are smallest and every offset weighs most against them. The output is
given in percent of the 1 V full scale, as in the multiplier's feedthrough row.

Written by `make mcz` on 2026-12-25, with gmx, gm, core and out extracted. It ran 30 fixed-seed
mismatch samples at tt:

    signoff sim signoff/divider.toml mcz --corner tt --samples 30 --out build/mismatch/z04

The 3 sigma figure is the sign-off's 3sigma statistic. Of the mean plus and minus 3 sample sigmas,
it is the end farthest from zero, with its sign.

| Figure | Value |
|---|---|
| Samples | 30 |
| Mean | -0.403 % of FS |
| Sigma | 1.103 % of FS |
| 3 sigma | -3.713 % of FS |
| Worst point | X = -FS/3, Y = 0 |

The table below gives each point on its own, in percent of FS. The worst point is the one whose
mean plus or minus 3 sigma reaches farthest on the side of the 3 sigma figure. The last column
counts the samples in which the point gave the output farthest from zero.

| Point | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Worst in samples |
|---|---|---|---|---|---|
| X = +FS/3, Y = 0 | 0.046 | 0.827 | -2.436 | 2.528 | 8 of 30 |
| X = -FS/3, Y = 0 | -0.091 | 0.845 | -2.625 | 2.443 | 8 of 30 |
| Y = +FS/3, X = 0 | -0.108 | 0.682 | -2.154 | 1.938 | 4 of 30 |
| Y = -FS/3, X = 0 | -0.062 | 0.830 | -2.552 | 2.428 | 10 of 30 |

The 3 sigma figure reaches farther than any point on its own. Each sample's figure is the output
farthest from zero of its four points, so the figures fall on both sides of zero and their sigma
is wider than that of one point.

The specification sets no limit for the divider's feedthrough. The figure is compared with the
multiplier's feedthrough row, 3 sigma of 30 samples at tt within +-3 % of FS, and it is outside
that limit.

The mcz testbench has no row, so `signoff run` leaves it out and CI does not run it. `make mc200`
rewrites the sections above and keeps this one.
