# Feedthrough over the limit on the extracted core

With the core drawn and extracted, the 30-sample mc run at tt gave a 3 sigma feedthrough of
-3.106% of FS against +-3% (`signoff sim signoff/nowlan_quad.toml mc --corner tt`, extracted
core). The same circuit gave 2.55% with the schematic core and 2.69% over 200 extracted samples:
the extraction draws each finger as its own device, which changes the fixed-seed draw, and the
spread per point is 0.55 to 0.62% of FS, so the row had no margin for an unlucky draw.

Cause: after the core, the largest weights in the feedthrough are the PMOS mirrors of both
transconductors (MPM*, MPO*, MPO*2, L = 12 um at moderate inversion) and their followers MPF*
(W/L 20/4), whose threshold errors pass straight into the diode currents.

Tries, all on the extracted core, 30 samples at tt and the dc bench at ss_cold:

| Change | Feedthrough, 3 sigma | Gain error at ss_cold |
|---|---|---|
| none | -3.106% | -2.08% |
| mirrors 2 R_U under each source, followers 40/8 | -2.592% | -3.01% |
| mirrors 1 R_U under each source, followers 40/8 | 2.811% | -2.43% |
| mirrors W/L 84/20 (same VGS, 2.8 times the area), followers 40/8 | -2.829% | -2.30% |
| 2 R_U, followers 40/8, cascodes MPK*, MPL* at L = 1 | -2.592% | -2.63% |

Two R_U (24 kohm, 0.2 V at the mirror current) give gm R near 2 and cut each mirror's VT error by
about 3. They also stack on the diode MPM* and the cascode diode MPK*: at ss_cold with X = +-FS
the drain of the copy MNC* fell from 1.10 V to 0.43 V, and the copy ratio, hence the gain, fell
by 0.9%. The cascodes at L = 1 need less VSG and give back 0.13 V (0.56 V).

Fix: the last row. Over 100 extracted samples at tt it gives 2.33%, and the sign-off's 30
samples give -2.63% (the resistor instances shift the fixed-seed draw). The worst-Y bandwidth at
ss_hot is unchanged (133.1 kHz), the FVF margin is 63.3 deg at ff_cold (74.3 deg before) and
the supply shift at ss_cold rose from 0.107% to 0.330% of FS against 0.5%, since the copies
MNC* sit closer to their edge at 4.5 V (`signoff run signoff/nowlan_quad.toml` and
`signoff sim ... psr --corner ss_cold`, 2026-12-25).
