# Feedthrough set by the transconductor, not the core

The first 30-sample run gave a 3 sigma feedthrough of -4.07% of FS at tt, against the 3% limit.
Each of the four feedthrough points had an output sigma of 7 to 9.5 mV. A sensitivity run
outside the project's benches (a 1 mV VT shift on one device at a time with ngspice's alter,
X = 0 and Y = +FS, tt, schematic) gave, in mV of output per mV:

| Device | Sensitivity | Area (um2) |
|---|---|---|
| gm shunt or its copy (W = 60, L = 10) | 5.9 | 600 |
| gm output mirror device | 3.3 | 600 |
| gm I_2 sink | 1.8 | 64 |
| gm follower | 1.0 | 80 |
| one quad instance (of 4 per device) | 2.9 | 2,000 |
| one X diode instance (of 8 per device) | 1.3 | 2,000 |
| one I_1 unit source (of 6 per side) | 0.5 | 32 |

Weighted by the kit's mismatch, the transconductor's shunts, copies, I_2 sinks and unit sources
made most of the sigma, while the weak-inversion core stayed within its budget.

Fix: the shunts and copies run at W/L = 1.5 (W = 30, L = 20), which halves their gm/ID at the same
area. The I_2 sinks and their reference diode grew to 400 um2 (W = L = 20), and the unit source
MPB_u to W = 8, L = 16 (128 um2, same W/L). The 30-sample run then gave -2.89% of FS at tt, and gives -2.61% in the last signoff run with the
later start-up changes (schematic). `make mc200` gives -2.70% to +2.76%.

An I_2 sink of W = 500 um picked up by mistake made the start-up 7 us slower, because its gate
node is charged by one unit current. The sink is 20 um wide.
