# nowlan_quad datasheet

nowlan_quad multiplies two differential voltages and delivers
V(OUTP) - V(OUTN) = 1.2 * Vx * Vy / Vref, with Vx = V(XP) - V(XN) and Vy = V(YP) - V(YN). You
supply a 1.2 V reference on VREF, so full scale (FS) is +-1 V on each input and +-1 V at the output.
The gain is set by resistor and mirror ratios, so it needs no trim. In a boost PFC controller X
takes the rectified line voltage and Y the voltage loop's output, and the product is the current
reference.

Each figure below names its source. Extracted means the drawn signal path: gmx, gm, core and out,
extracted by Magic (`layout/*.tcl`), with bias, levels and zconv from their schematics, and every
bench of the whole circuit simulates it. Model means the line-cycle model in `model/`, whose parameters come from block runs
at the same corner. The runs are `signoff run signoff/nowlan_quad.toml`,
`signoff run signoff/divider.toml`, `signoff run signoff/core.toml`, `signoff run signoff/gmx.toml`
`signoff run signoff/gm.toml` and `signoff run signoff/out.toml` of 2026-12-25, each ending in
SIGNOFF PASS, and `make mc200` and `make mcz` of 2026-12-25.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 4.5 to 5.5 V | regulated controller rail |
| VREF | input | 1.2 V | MOS gate, no DC current |
| Z | input | 0.4 to 1.2 V | MOS gate, no DC current; tie to VREF for the multiplier |
| EN | input | 0 or VDD | high enables, low turns every current off |
| XP, XN, YP, YN | input | 1.0 to 2.0 V | +-1 V differential full scale at 1.5 V common mode |
| OUTP, OUTN | output | 0.9 to 2.0 V | +-1 V differential full scale, about 1.44 V common mode |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 4.5 | 5.0 | 5.5 | V |
| Temperature | -40 | 27 | 125 | C |
| VREF | | 1.2 | | V |
| Input pin level (XP, XN, YP, YN) | 1.0 | 1.5 | 2.0 | V |
| Input source resistance | | 10 | | kohm |
| Load on each output | | 2 | | pF |

## Electrical characteristics

The worst value is taken over the corners tt, ss_hot, ss_cold and ff_cold unless the table names
one corner. The corners are listed in the README. The gain rows are for a part without mismatch;
mismatch spreads the gain of each part, and some parts at ss_hot fall outside +-4%.

| Parameter | Conditions | Typical (tt) | Worst | Limit | Source |
|---|---|---|---|---|---|
| Gain error | best-fit slope, five Y values | -1.60% | -2.25% (ss_hot) | +-4% | extracted |
| Gain at small Y | Y = +-FS/10, X = +-FS and +FS/2, offset-free | -1.98% | -2.57% (ss_hot) | +-4% | extracted |
| Gain at Y = +-FS/2, +-FS | the same | -1.95%, -1.85% | -2.52%, -2.36% (ss_hot) | +-4% | extracted |
| Y nonlinearity | worst deviation from the best-fit line over Y | 0.044% of FS | 0.075% of FS (ss_hot) | 1% of FS | extracted |
| Nonlinearity | X swept at Y = +-FS | 0.27% of FS | 0.37% of FS (ff_cold) | 1% of FS | extracted |
| Feedthrough, 3 sigma | X or Y at FS, other at zero, 30 samples | | 2.47% of FS (tt) | +-3% of FS | extracted |
| Feedthrough, 3 sigma | the same, 200 samples (`make mc200`) | 2.35% of FS | 2.82% of FS (ss_cold) | +-3% of FS | extracted |
| Output shift, 4.5 to 5.5 V | fixed inputs | 0.094% of FS | 0.21% of FS (ss_cold) | 0.5% of FS | extracted |
| Bandwidth, Y to output | Vx = +1 V, Vy = 0 | | 465 kHz (ss_hot) | 300 kHz | extracted |
| Bandwidth, Y to output | Vx = +1 V, Vy = +-0.5 V | | 427 kHz (ss_hot) | 300 kHz | extracted |
| Bandwidth, Y to output | Vx = +1 V, Vy = +-1 V | | 315 kHz (ss_hot) | 300 kHz | extracted |
| Product error in a transient | 1 kHz sine on X, Y stepped, from 30 us | 2.05% of FS | 2.70% of FS (ss_hot) | 5% of FS (3% at tt) | extracted |
| Output noise, 10 Hz to 1 MHz | .noise estimate, Vx = +1 V, Vy = 0 | 0.029% of FS rms | 0.031% of FS rms (ss_hot) | 0.1% (stretch) | extracted |
| Start-up | OUTP, OUTN and their difference to 1% of FS, from VDD at 90% or EN | 13.7 us | 17.4 us (ss_hot) | 20 us | extracted |
| Supply current | inputs at zero, Z converter included | 291.6 uA | | 300 uA (tt) | extracted |
| Supply current, EN low | | 0.011 uA | | | extracted |
| Bias OTA phase margin | | 81.5 deg | 77.5 deg (ss_hot) | 55 deg | extracted |
| Follower loop phase margin | inputs at -FS, 0, +FS | 60.3 deg | 57.4 deg (ss_cold) | 55 deg | extracted |
| Smallest quad VDS | over the dc sweeps | 0.31 V | 0.29 V (ss_hot) | | extracted |
| Smallest quad drain cascode VDS | over the dc sweeps | 1.71 V | 1.08 V (ss_cold) | | extracted |
| Reference THD, Y = +FS | X a rectified 50 Hz sine of FS, ten cycles; model; the transistors read higher (see Line-current THD on the transistors) | 0.141% | 0.187% (ff_cold) | | model |
| Reference THD, Y = +FS/2 | the same | 0.142% | 0.187% (ff_cold) | | model |
| Reference THD, Y = +FS/10 | the same | 0.144% | 0.190% (ff_cold) | | model |
| Model against transistors | DC transfer at Y = +FS | 0.058% of FS | 0.41% of FS (ss_hot) | 0.5% of FS | model and extracted |
| Core area | drawn core | 217.8 x 550.2 um, 0.120 mm2 | | | drawn layout (`signoff run signoff/core.toml`) |
| X transconductor area | drawn gmx | 173.7 x 345.1 um, 0.060 mm2 | | | drawn layout (`signoff run signoff/gmx.toml`) |
| Y transconductor area | drawn gm | 210.1 x 372.1 um, 0.078 mm2 | | | drawn layout (`signoff run signoff/gm.toml`) |
| Output stage area | drawn out | 141.0 x 397.7 um, 0.056 mm2 | | | drawn layout (`signoff run signoff/out.toml`) |
| Drawn cells in all | gmx, gm, core and out | 0.314 mm2 | | | sum of the four cells' areas |

Every row of the specification is met in this release.

## Divider mode

With Z driven instead of tied to VREF, the IP divides:
V(OUTP) - V(OUTN) = 1.2 * Vx * Vy * Vref / Z^2. Z sets the transconductors' currents, so each input
must stay within +-FS * Z / 1.2 V, and the output then spans +-1 V at every Z. The Z pin is a MOS
gate and draws no DC current. Every other characteristic of this datasheet is given with Z tied to
VREF.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Z | 0.4 | | 1.2 | V |
| Input differential range (Vx, Vy) | -FS * Z / 1.2 V | | +FS * Z / 1.2 V | V |

| Parameter | Conditions | Typical (tt) | Worst | Limit | Source |
|---|---|---|---|---|---|
| Gain error | best-fit slope against 1.2 Vx Vy Vref / Z^2, Z = 0.6, 0.8, 1.2 V | -1.62% (Z = 1.2 V) | -2.51% (ss_hot, Z = 0.6 V) | +-4% (project row) | extracted |
| Gain error at Z = 0.4 V | the same | -0.93% | -3.23% (ss_hot) | +-4% (project row) | extracted |
| Nonlinearity | worst deviation from the best-fit quotient, Z = 0.6 to 1.2 V | 0.49% of FS (Z = 0.6 V) | 0.57% of FS (ff_cold, Z = 0.6 V) | 1% of FS (project row) | extracted |
| Nonlinearity at Z = 0.4 V | the same | 0.62% of FS | 0.69% of FS (ff_cold) | 1% of FS (project row) | extracted |
| Diode slope match at Z = 0.4 V | n of each diode pair over n of its pair, less 1 | X +1.79%, Y +1.83% | X +2.35% (ff_cold), Y +2.12% (ss_cold) | +-3% (project rows) | extracted, model bench |
| Z converter phase margin | Z = 1.2 and 0.4 V | 76.3 deg | 73.2 deg (ss_hot) | 55 deg (project row) | extracted |
| Bandwidth, Y to output, Z = 0.4 V | worst of Y = 0, +-FS Z/2.4 V, +-FS Z/1.2 V, Vx = +FS Z/1.2 V | | 153 kHz (ss_hot) | printed | extracted |
| Smallest Z with 300 kHz | the same, Z from 0.4 to 1.2 V | | 1.11 V (ss_hot) | printed | extracted |
| Start-up at Z = 0.4 V | X = Y = +FS Z/1.2 V, from VDD at 90% or EN | 36.1 us | 50.9 us (ss_cold) | printed | extracted |
| Feedthrough at Z = 0.4 V, 3 sigma | X or Y at +-FS/3, 30 samples (`make mcz`) | | -3.71% of FS (tt) | printed | extracted |
| Reference THD at Z = 0.4 V | Y = +FS Z/1.2 V, X a rectified 50 Hz sine of FS Z/1.2 V | 0.257% | 0.332% (ff_cold) | | model |

The worst values are over the four sign-off corners; with fast transistors at 125 C and 5.5 V the
gain error fails +-4% at Z = 0.4 V and reaches the limit at Z = 0.6 V.

The stretch rows of the divider (bandwidth and start-up at Z = 0.4 V) and the feedthrough at
Z = 0.4 V are printed against the multiplier's limits. The specification sets none for the divider,
and these three miss the multiplier's. Each is listed in `signoff/pending` with its cause: the weak
sides of the Y path and the weak X diode run on a third of their current at Z = 0.4 V, and the
offsets weigh three times more against the smaller inputs.

![Output against Z](plots/divider_z.png)

The output at Vx = Vy = +1/3 V with Z swept from 0.4 to 1.2 V, at tt and at the corner farthest
from the ideal quotient, with 1.2 Vx Vy Vref / Z^2 dashed (extracted, divider testbench).

## Line-cycle behaviour

The reference THD is the distortion of the line current that the reference commands. The model
unfolds the reference by the sign of the line voltage and takes harmonics 2 to 40 of 50 Hz over
the fundamental, so an ideal rectified sine gives zero. The output noise of the .noise run is added
as a seeded sequence, and it lies far below the distortion. Y is constant over the cycle, so at
every Y the THD is set by the X path. Its main term is the X diodes' slope factor against the
quad's, which the model bench finds 0.97% above the quad's at tt and 0.31% above it at ss_hot,
the corner of the lowest THD (same run).

| Corner | Model against transistors (% of FS) | THD at Y = +FS | +FS/2 | +FS/10 | THD at Y = +FS, Z = 0.4 V |
|---|---|---|---|---|---|
| tt | 0.058 | 0.141% | 0.142% | 0.144% | 0.257% |
| ss_hot | 0.41 | 0.045% | 0.046% | 0.050% | 0.049% |
| ss_cold | 0.22 | 0.152% | 0.153% | 0.156% | 0.276% |
| ff_cold | 0.093 | 0.187% | 0.187% | 0.190% | 0.332% |

The THD at Z = 0.4 V is the divider at the low line (90 Vac for 265 Vac at Z = 1.2 V), with X and
Y scaled by Z / 1.2 V. It is higher because both diode pairs run at a third of the density of the
pairs they drive. The parameter files of every corner of the last sign-off run are committed in
`model/corners/`, so you can run the model on a fresh clone:

    python3 -m model model/corners/tt.toml model/corners/tt_z04.toml

## Line-current THD on the transistors

The linecycle testbench (`benches/linecycle.sp`) drives the whole multiplier with one rectified
50 Hz cycle of FS on X, 10 ms long, at Y = +FS/2, after 100 us of settling from the operating point.
The reference repeats every rectified cycle, so the cycle is resampled at 100 kHz and taken twice
to make one line period, and its THD is computed with the model's definition above. The model
runs at the same Y without its noise, because a transient carries no device noise. The shape
error is what remains of the output once its least-squares gain against 1.2 Vx Vy / Vref is taken
out, as rms in percent of the output's rms. What remains is orthogonal to the ideal product, and
it keeps any offset, which distorts the line current, so the shape error comes close to the THD.

| Corner | THD, transistors | THD, model | Shape error rms, transistors | Shape error rms, model |
|---|---|---|---|---|
| tt | 0.186% | 0.141% | 0.188% | 0.141% |
| ss_cold | 0.218% | 0.152% | 0.220% | 0.152% |

Written by `make linecycle` on 2026-12-25, which runs
`signoff sim signoff/nowlan_quad.toml linecycle --corner CORNER` at tt and ss_cold. The
transistor figures come from the extracted gmx, gm, core and out, with bias, levels and zconv from
their schematics. The model figures use the parameter files in `model/corners/`. The testbench
has no row, so the sign-off and CI leave it out.

## Curves

![DC transfer at tt](plots/transfer_tt.png)

The DC family at tt: X swept from -1 to +1 V at five values of Y (extracted).

![Y-to-output response at ss_hot](plots/response_ss_hot.png)

The small-signal response from Y at Vx = +1 V at every Y of the ac testbench, normalised to its
low-frequency gain (extracted, ss_hot). A negative Y gives the same curve as the positive one.
At Vy = +-1 V the weak quad source node and R_L with its 2 pF set the -3 dB point near 316 kHz.

![Feedthrough over 200 samples](plots/mismatch_feedthrough.png)

The feedthrough of each of 200 mismatch samples at tt and at ss_cold (extracted, `make mc200`).
Each sample's figure is the signed output farthest from zero over its four test points, so the
distribution has no samples near zero.

![Reference over two line cycles](plots/line_cycle_tt.png)

The reference over two line cycles at tt, and its difference from the ideal product (model). The
difference is mostly the gain error, which scales the whole reference and adds no distortion.

![Start-up at tt](plots/startup_tt.png)

Start-up after a 10 us supply ramp and after EN rises at 10 us (extracted, tt). With the inputs
at zero the difference stays at zero, so those cases show OUTP (dashed). Each diode pair is
shorted until a timer releases it about 3.5 us after the bias has settled, and the output then
settles as the weak diode gates move to their levels.

![Drawn cells](plots/drawn_cells.png)

The drawn signal path, from the left: gmx, gm, the core and out, at one scale
(`layout/row_png.py`). Together they take 0.314 mm2.

![Drawn core](plots/core_layout.png)

The drawn core: the X diode pair, the quad, the Y diode pair and the lower pair, each pair in its
own p-well with dummies at the row ends, common-centroid (`layout/core.tcl`).

![Drawn output stage](plots/out_layout.png)

The drawn output stage: the fold degeneration array at the top, the fold mirrors and cascodes with
the quad drain cascodes between the two sides, and at the bottom the interleaved R_L strings
beside the PK branch and its resistors (`layout/out.tcl`).

The curves are drawn by `scripts/plots.py` from the files of a sign-off run and of `make mc200`
(`make plots` after `make test` and `make mc200`).

## Enable

EN high enables the IP. EN low pulls PB and PC to VDD and the bias OTA output and NC to VSS, so
every current stops and both outputs fall to 0 V through R_L. The bias loop starts by itself
from a supply ramp and from EN rising. EN low also resets the precharge timer, so every start
shorts the diode pairs until the bias has settled.
