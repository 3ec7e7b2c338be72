# The drawn transconductors' extraction carries their n-wells

Magic's extraction of the drawn transconductors (`layout/gmx.tcl` and `layout/gm.tcl`, extracted
by `signoff extract signoff/gmx.toml gmx` and `signoff extract signoff/gm.toml gm`) gives every
n-well a capacitor to the substrate, which is VSS. It counts area alone, about 0.12 fF per um2: a
lone 20 x 20 um n-well with its tap, extracted by itself, gave 48.3 fF. The wells that the
schematics carried as ps2dn diodes are drawn as follows:

| Well | Drawn | Diode in the schematic |
|---|---|---|
| SP, SN (followers, both cells) | 19.89 x 21.01 um, 418 um2, 81.8 um round | 240 um2, 68 um |
| GP, OP, GN, ON (gmx cascodes) | 4.88 x 26.01 um, 127 um2, 61.8 um round | 340 um2, 120 um |
| GP, OP, OP2, GN, ON, ON2 (gm cascodes) | 10.04 x 26.01 um, 261 um2, 72.1 um round | 800 um2, 320 um |

Each follower is drawn as two fingers of W = 20 um with an n-tap on either side, because every P
diffusion must lie within 15 um of an N tap (Magic's LU.3). At the follower source's level of
3.08 V the kit's ps2dn model gives 45.2 fF for the schematic's estimate and 58.4 fF for the drawn
well at tt, so the extracted 50 fF of the drawn well reads about 15% low.

Beside the kit's cap_mim_m3_1 device, Magic extracts a capacitor between the two plates of each
compensation capacitor: 55.3 fF for the 25 x 25 um capacitors of gmx and 35.8 fF for the 20 x 20 um
capacitors of gm (a lone capacitor extracted by itself). It stands in the figures of DP and DN
below, beside their wiring.

The extracted capacitance of each weak node to all other nets, with its largest parts (extraction
of the drawings of 2026-12-25):

| Node | gmx | gm |
|---|---|---|
| SP, SN | 104.9 fF: VSS 60.1 (the well), VDD 10.2, INP (INN) 10.1, MIDP (MIDN) 8.5 | 112.3 fF: VSS 60.0, VDD 12.7, MIDP (MIDN) 11.2, INP (INN) 10.1 |
| DP, DN | 120.1 to 123.0 fF: VSS 100.0 (55.3 of it between the plates), NB 5.5 | 102.0 to 105.5 fF: VSS 79.7 (35.8 between the plates), NB 7.6 |
| CP, CN | 43.6 fF: VSS 17.6, GP 14.6, DP 3.7 | 106.2 fF: GP 32.3, VSS 23.5, ION 20.2, OP2 10.0, OP 9.1 |
| GP, GN | 94.3 fF: VDD 27.9, VSS 27.5, CP 14.6, OP 13.7 | 153.7 fF: VSS 41.2, VDD 36.4, CP 32.3, OP 11.6, OP2 10.2 |
| OP, ON | 53.7 fF: VSS 20.6, GP 13.7, VDD 8.7, ION 7.1 | 83.4 fF: VSS 33.7, ION 15.4, GP 11.6, CP 9.1 |
| OP2, ON2 | | 91.1 fF: VSS 37.7, ION 16.9, GP 10.2, CP 10.0 |

SP and SN gather the drains of the unit cascodes across the whole common-centroid array, so about
half of their figure is wiring. The follower loop and the Y bandwidth were rerun with both drawn
transconductors in place of their schematics (`signoff sim` of a copy of
`signoff/nowlan_quad.toml` that lists `build/layout/gmx.gds` and `build/layout/gm.gds` as layouts,
2026-12-25, extracted core, gmx and gm). The fvf bench gave 57.4 deg at ss_cold, against 57.6 deg
with the schematics and their diodes, and the ac bench 316.2 kHz at ss_hot, against 316 kHz.
