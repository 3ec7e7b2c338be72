# Line-current THD on the transistors above the model's

The linecycle testbench runs the whole multiplier over one rectified 50 Hz cycle of FS on X at
Y = +FS/2, and its post takes the THD of the line current with the model's definition. The
transistors read about 29% above the model at both corners that were run:

| Corner | THD, transistors | THD, model | Shape error rms, transistors | Shape error rms, model |
|---|---|---|---|---|
| tt | 0.187% | 0.145% | 0.189% | 0.145% |
| ss_cold | 0.217% | 0.168% | 0.219% | 0.168% |

The figures come from `make linecycle` of 2026-12-25. The transistor figures simulate the extracted
core with the other six cells from their schematics, and the model runs on `model/corners/` at the
same Y without noise.

The ratio of transistors to model is the same 1.29 at tt and at ss_cold, and both rise by about 16%
from tt to ss_cold, so the model follows the corner trend and misses a part of the distortion that
scales with it. On the transistors the shape error exceeds the THD by about 1%, so almost all of the
error left after the gain is distortion of the line current. A spectrum of the same two records puts
nearly all of it in the third harmonic, in phase with the model's third harmonic. The model's term
is the X diodes' slope factor over the quad's, 1.0% above it at tt and 1.17% at ss_cold (model
bench of `signoff run signoff/nowlan_quad.toml` of 2026-12-25), so the transistors behave as if
that mismatch were larger, or as if another block of the X path added a third harmonic of the same
sign. Tracing the difference block by block (X transconductor, X diodes at their working levels,
quad) is left for later work.

The figure does not depend on the time step. The same deck with the step halved to 0.5 us and
reltol = 1e-4 gave 0.1865% at tt again (`signoff sim signoff/nowlan_quad.toml linecycle --corner tt`
on that edit, extracted core).

Each corner took about two minutes of wall time in `make linecycle` (114 s at tt, 118 s at
ss_cold). The ngspice run took 36 s and 39 s of it, and the rest went to the extraction of the core
and the netlists that `signoff sim` prepares. The testbench has no row, so the sign-off and CI leave it out.
