# Model bench core deck drove the diodes at the old currents

After the redesign the model bench's core deck still fed each X and Y diode 2 I_U (1 +- x), the
currents of the earlier design, while the multiplier runs the X diodes at I_U and the Y diodes at
2.8 I_U. The slope factors were then fitted at the wrong current densities, and model_agreement
read 0.48% of FS against 0.5% at tt (`signoff sim signoff/nowlan_quad.toml model --corner tt`,
extracted core).

Fix: the deck drives each pair at the multiplier's own diode currents, the quad sources at
I_EE + I_B and I_B with I_EE = 2.8 I_U, and holds SY at its new level of 0.41 V. The same run then
gives 0.43%.
