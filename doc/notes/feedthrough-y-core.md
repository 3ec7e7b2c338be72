# Feedthrough pushed over the limit by the bandwidth rework

The first bandwidth rework (standing current I_B into S1 and S2, transconductor outputs at 1:2,
I_CM cut to two units) gave a 3 sigma feedthrough of -3.01% of FS in the 30-sample mc run at tt,
against the 3% limit (schematic, `signoff sim signoff/nowlan_quad.toml mc --corner tt
--schematic`). A 100-sample run of the same circuit gave 2.92%, and of the circuit before the
rework 2.83%, so the rework added little. The row had almost no margin to start with.

A sensitivity run outside the project's testbenches shifted the threshold of one device at a time
by 1 mV (ngspice `alter ... delvto`) at each of the four feedthrough points (tt, schematic). Weighted
by the kit's pair mismatch, the X = +-FS, Y = 0 points were set by the Y path:

| Group | Output sigma at X = +-FS, Y = 0 (mV) |
|---|---|
| lower pair ML1, ML2 | 3.6 |
| Y diodes MYA, MYB | 3.6 |
| Y transconductor, each of unit sources, shunts, copies, PMOS mirrors | 1.3 to 1.5 |
| fold mirror, each side | 1.2 |
| quad, each device | 0.7 |

A 40-sample run of one nfet_g5v0d10v5 pair at 10 uA gave 13.5 mV*um at L = 4, 6 and 8 um alike, so
a longer L buys nothing that the same area at L = 4 um does not.

Fix: the Y diodes and the lower pair have two units a side (8,000 um2 per device). The 30-sample
run gives 2.46% to 2.55% of FS. The weak Y diode node carries twice the gate, which cost about
40 kHz of the worst-Y bandwidth (186 to 144 kHz at ss_hot, schematic).
