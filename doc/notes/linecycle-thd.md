# Line-current THD on the transistors above the model's

The linecycle testbench runs the whole multiplier over one rectified 50 Hz cycle of FS on X at
Y = +FS/2, and its post takes the THD of the line current with the model's definition. The
transistors read 32% above the model at tt and 43% above it at ss_cold:

| Corner | THD, transistors | THD, model | Shape error rms, transistors | Shape error rms, model |
|---|---|---|---|---|
| tt | 0.186% | 0.141% | 0.188% | 0.141% |
| ss_cold | 0.218% | 0.152% | 0.220% | 0.152% |

The figures come from `make linecycle` of 2026-12-25. The transistor figures simulate the extracted
gmx, gm, core and out with bias, levels and zconv from their schematics, and the model runs on
`model/corners/` (parameters of the sign-off run of the same day) at the same Y without noise.

With only the core drawn and the model decks on levels typed at tt, the same runs gave 0.187% and
0.217% on the transistors against 0.145% and 0.168% in the model, a ratio of 1.29 at both corners.
The transistors did not move with the drawing. The model fell at ss_cold once its decks took the
ss_cold operating point, so it misses more of the distortion there. On the transistors the shape error exceeds the THD by about 1%, so almost all of the
error left after the gain is distortion of the line current. A spectrum of the same two records puts
nearly all of it in the third harmonic, in phase with the model's third harmonic. The model's term
is the X diodes' slope factor over the quad's, 0.97% above it at tt and 1.06% at ss_cold (model
bench of `signoff run signoff/nowlan_quad.toml` of 2026-12-25), so the transistors behave as if
that mismatch were larger, or as if another block of the X path added a third harmonic of the same
sign. Tracing the difference block by block (X transconductor, X diodes at their working levels,
quad) is left for later work.

The figure does not depend on the time step. The same deck with the step halved to 0.5 us and
reltol = 1e-4 gave 0.1865% at tt again (`signoff sim signoff/nowlan_quad.toml linecycle --corner tt`
on that edit, extracted core).

Each corner took about 90 s of wall time in `make linecycle`, most of it the extraction that
`signoff sim` prepares. The testbench has no row, so the sign-off and CI leave it out.
