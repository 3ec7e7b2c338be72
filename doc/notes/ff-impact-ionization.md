# Impact ionization of short PMOS cascodes

pfet_g5v0d10v5 at L = 1.5 to 2 um shows a drain current from its well at high VSD: about 10% of
the drain current at 1.9 V at ff, and up to 20% more output current from a unit pair with its drain
near 0 V at ss and -40 C under signoff's compatibility mode. The transconductor's output mirror
with L = 2 um cascodes gave a mirror gain of 1.116 at ff and -40 C. The unit pair (cascode L = 2 um)
made the gain error +6.9% and the supply shift 5.5% of FS at ss_cold, because its current rose as
the source nodes it feeds moved with the inputs and the supply.

Fix: every PMOS cascode uses L = 4 um. The unit cascode MPC_u is W = 4 um, L = 4 um, and the PC
stack in the bias cell grew from four to six series devices so that MPB_u keeps its margin with
the larger cascode VSG. The gain error is now -2.1% to -1.0% and the supply shift at most 0.14%
of FS over the four corners (signoff run of the schematic).
