# Core device gm/ID

Written by `make gmid` (`scripts/gmid.py`) on 2026-12-25 from ngspice runs of the kit's combined
library, in 14 s. One device run is one unit of a core device (W = 1000 um, nf = 10, L = 2 um or 4
um), diode-connected with its body on its source, its gate and drain swept from 0.2 V to 2.5 V in 1
mV steps.

Every core device is built of these units, and every core current is a ratio of I_U = Vref / R_B.
With Z = 1.2 V each diode pair runs at the current density of the pair it drives, so n U_T cancels
between them. In the divider mode the diode currents follow Z while the quad and the lower pair keep
theirs, so at Z = 0.4 V each diode pair runs at a third of its pair's density and its slope factor
parts from theirs. If you change a core size or current, update DEVICES, TAIL and STANDING in
`scripts/gmid.py` and rerun `make gmid`.

## Currents

| Device | Units per device | L (um) | Current per device at zero input, tt, Z = 1.2 V (uA) |
|---|---|---|---|
| X diodes | 4 | 2 | 9.60 |
| quad | 4 | 2 | 9.60 |
| Y diodes | 2 | 4 | 26.90 |
| lower pair | 1 | 4 | 13.45 |

At Z = 0.4 V the X and Y diode currents are a third of these. At the other corners every current is
scaled by R_B at tt over R_B at the corner, from a run of one res_high_po unit with 0.12 V across
it, the tenth of Vref that it carries in R_B.

| Corner | Transistors | Temperature (C) | Resistors | Unit of R_B (kohm) | Current scale |
|---|---|---|---|---|---|
| tt | tt | 27 | typical | 12.56 | 1.000 |
| ss_hot | ss | 125 | high | 15.17 | 0.828 |
| ss_cold | ss | -40 | high | 13.89 | 0.904 |
| ff_cold | ff | -40 | low | 10.40 | 1.207 |

## Sweeps

gm/ID is d ln(I) / dVGS of the swept unit, and the local slope factor is n = 1 / (U_T gm/ID). The
inversion coefficient is IC = I / I_spec with I_spec = 2 n muCox (W/L) U_T^2, where muCox W/L comes
from the steepest slope of sqrt(I) in strong inversion of the same sweep and n is the slope factor
at the peak of gm/ID (table below). A device is in weak inversion below IC = 0.1. Each sweep is
checked to cover three times below the lowest and three times above the highest operating point of
its length, 0.22 to 8.7 uA a unit at L = 2 um and 1.24 to 48.7 uA a unit at L = 4 um over the four
corners.

The kit's gm/ID does not level off in weak inversion. It rises slowly with current to a peak at IC =
0.12 (both lengths, every corner) and falls beyond it, so n falls as the density rises across the
whole window. The peak is searched above the low end of the window.

| Corner | L (um) | Peak gm/ID (1/V) | At I per unit (uA) | n at the peak | I_spec per unit (uA) | IC at the peak |
|---|---|---|---|---|---|---|
| tt | 2 | 18.71 | 30.1 | 2.066 | 249 | 0.121 |
| tt | 4 | 18.43 | 16.1 | 2.098 | 135 | 0.119 |
| ss_hot | 2 | 14.12 | 32.6 | 2.065 | 269 | 0.121 |
| ss_hot | 4 | 13.95 | 16.9 | 2.089 | 146 | 0.116 |
| ss_cold | 2 | 24.07 | 27.5 | 2.068 | 225 | 0.122 |
| ss_cold | 4 | 23.70 | 14.8 | 2.100 | 123 | 0.120 |
| ff_cold | 2 | 24.07 | 27.6 | 2.068 | 229 | 0.120 |
| ff_cold | 4 | 23.71 | 14.5 | 2.099 | 124 | 0.118 |

## Operating points

| Corner | Device | Point | I per device (uA) | I per unit (uA) | gm/ID (1/V) | n | nU_T (mV) | gm/ID against the peak | IC |
|---|---|---|---|---|---|---|---|---|---|
| tt | X diodes | Z = 1.2 V | 9.60 | 2.400 | 17.70 | 2.185 | 56.5 | 0.946 | 0.0096 |
| tt | X diodes | Z = 0.4 V | 3.20 | 0.800 | 17.50 | 2.209 | 57.1 | 0.935 | 0.0032 |
| tt | quad | any Z | 9.60 | 2.400 | 17.70 | 2.185 | 56.5 | 0.946 | 0.0096 |
| tt | Y diodes | Z = 1.2 V | 26.90 | 13.450 | 18.42 | 2.099 | 54.3 | 0.999 | 0.0995 |
| tt | Y diodes | Z = 0.4 V | 8.97 | 4.483 | 17.93 | 2.157 | 55.8 | 0.973 | 0.0332 |
| tt | lower pair | any Z | 13.45 | 13.450 | 18.42 | 2.099 | 54.3 | 0.999 | 0.0995 |
| ss_hot | X diodes | Z = 1.2 V | 7.95 | 1.987 | 13.34 | 2.185 | 75.0 | 0.945 | 0.0074 |
| ss_hot | X diodes | Z = 0.4 V | 2.65 | 0.662 | 13.30 | 2.192 | 75.2 | 0.942 | 0.0025 |
| ss_hot | quad | any Z | 7.95 | 1.987 | 13.34 | 2.185 | 75.0 | 0.945 | 0.0074 |
| ss_hot | Y diodes | Z = 1.2 V | 22.27 | 11.137 | 13.90 | 2.097 | 71.9 | 0.996 | 0.0764 |
| ss_hot | Y diodes | Z = 0.4 V | 7.42 | 3.712 | 13.62 | 2.139 | 73.4 | 0.977 | 0.0255 |
| ss_hot | lower pair | any Z | 11.14 | 11.137 | 13.90 | 2.097 | 71.9 | 0.996 | 0.0764 |
| ss_cold | X diodes | Z = 1.2 V | 8.68 | 2.170 | 22.76 | 2.187 | 43.9 | 0.946 | 0.0096 |
| ss_cold | X diodes | Z = 0.4 V | 2.89 | 0.723 | 22.51 | 2.211 | 44.4 | 0.935 | 0.0032 |
| ss_cold | quad | any Z | 8.68 | 2.170 | 22.76 | 2.187 | 43.9 | 0.946 | 0.0096 |
| ss_cold | Y diodes | Z = 1.2 V | 24.32 | 12.159 | 23.68 | 2.102 | 42.2 | 0.999 | 0.0992 |
| ss_cold | Y diodes | Z = 0.4 V | 8.11 | 4.053 | 23.04 | 2.160 | 43.4 | 0.972 | 0.0331 |
| ss_cold | lower pair | any Z | 12.16 | 12.159 | 23.68 | 2.102 | 42.2 | 0.999 | 0.0992 |
| ff_cold | X diodes | Z = 1.2 V | 11.59 | 2.897 | 22.87 | 2.176 | 43.7 | 0.950 | 0.0127 |
| ff_cold | X diodes | Z = 0.4 V | 3.86 | 0.966 | 22.56 | 2.207 | 44.3 | 0.937 | 0.0042 |
| ff_cold | quad | any Z | 11.59 | 2.897 | 22.87 | 2.176 | 43.7 | 0.950 | 0.0127 |
| ff_cold | Y diodes | Z = 1.2 V | 32.47 | 16.235 | 23.70 | 2.100 | 42.2 | 1.000 | 0.1314 |
| ff_cold | Y diodes | Z = 0.4 V | 10.82 | 5.412 | 23.25 | 2.141 | 43.0 | 0.980 | 0.0438 |
| ff_cold | lower pair | any Z | 16.24 | 16.235 | 23.70 | 2.100 | 42.2 | 1.000 | 0.1314 |

## Slope match

The slope match is n of a diode pair over n of the pair it drives, less 1, each taken at zero input.
The small-signal gain goes as the product of the two ratios, so the gain change is that product at Z
= 0.4 V over the product at Z = 1.2 V, less 1.

| Corner | X, Z = 1.2 V (%) | X, Z = 0.4 V (%) | Y, Z = 1.2 V (%) | Y, Z = 0.4 V (%) | Gain change, Z = 0.4 V against 1.2 V (%) |
|---|---|---|---|---|---|
| tt | 0.00 | +1.12 | 0.00 | +2.73 | +3.87 |
| ss_hot | 0.00 | +0.30 | 0.00 | +2.03 | +2.34 |
| ss_cold | 0.00 | +1.13 | 0.00 | +2.77 | +3.93 |
| ff_cold | 0.00 | +1.41 | 0.00 | +1.96 | +3.39 |

## Large-signal core

The swept units also give the core's whole transfer. The X and Y diode voltages come from I_O (1 +-
x) and I_O (1 +- y), the lower pair splits I_EE to match the Y drive, and each quad pair splits its
source current plus I_B to match the X drive. x is swept over +-0.833 at y = +-0.595 and +-0.2975,
the grid of the divider bench, and the quad's differential drain current is fitted against I_EE x y
with slope and offset. Nothing outside the core enters. Note that the quad and the lower pair are
modelled by the diode-connected unit. Their drains do not follow their gates, so in the core their
gm/ID lacks the small share that drain-induced barrier lowering adds to a diode's.

| Corner | Gain error, Z = 1.2 V (%) | Gain error, Z = 0.4 V (%) | Change (%) | Nonlinearity, Z = 1.2 V (% of FS) | Nonlinearity, Z = 0.4 V (% of FS) |
|---|---|---|---|---|---|
| tt | +0.82 | +3.52 | +2.70 | 0.364 | 0.769 |
| ss_hot | +0.38 | +1.55 | +1.17 | 0.284 | 0.623 |
| ss_cold | +0.82 | +3.59 | +2.76 | 0.362 | 0.767 |
| ff_cold | +1.00 | +3.45 | +2.45 | 0.437 | 0.850 |

## Budget

A diode pair at a third of its pair's density has the larger n at every corner, because n falls with
density across the window. At Z = 0.4 V the slope match moves to +0.30% (ss_hot) to +1.41% (ff_cold)
for X and +1.96% (ff_cold) to +2.77% (ss_cold) for Y. Y takes the larger share at every corner,
because its L = 4 um units run at about 10 times the IC of the X units, nearer the peak of gm/ID,
where n falls faster with density. The small-signal gain rises by +2.34% (ss_hot) to +3.93%
(ss_cold). Over the divider bench's inputs the core's best-fit gain rises by +1.17% (ss_hot) to
+2.76% (ss_cold), and its nonlinearity by +0.34 points (ss_hot) to +0.41 points (ff_cold) of FS,
most at ff_cold. This is what the 3:1 density gap costs at Z = 0.4 V. With Z = 1.2 V each diode pair
and its pair share one density at zero input, so the sweep predicts a slope match of zero there.
Read the large-signal core for its change with Z rather than its level: it models the quad and the
lower pair by diode-connected units (0.36% of FS of nonlinearity at Z = 1.2 V, tt).

At Z = 1.2 V the X diodes and the quad stay deep in weak inversion, at IC up to 0.013 (ff_cold). The
Y diodes and the lower pair run at IC 0.076 (ss_hot) to 0.131 (ff_cold), close to the IC of the
kit's gm/ID peak, so they sit at the edge of weak inversion rather than deep in it.
