# Impact ionization of short PMOS cascodes

pfet_g5v0d10v5 at L = 1.5 to 2 um shows a drain current from its well at high VSD: about 10% of
the drain current at 1.9 V at ff (transconductor testbench), and up to 20% more output current from a unit pair with its drain
near 0 V at ss and -40 C under signoff's compatibility mode. The transconductor's output mirror
with L = 2 um cascodes gave a mirror gain of 1.116 at ff and -40 C. The unit pair (cascode L = 2 um)
made the gain error +6.9% and the supply shift 5.5% of FS at ss_cold, because its current rose as
the source nodes it feeds moved with the inputs and the supply.

Fix: every PMOS cascode uses L = 4 um. The unit cascode MPC_u is W = 4 um, L = 4 um, and the PC
stack in the bias cell grew from four to six series devices so that MPB_u keeps its margin with
the larger cascode VSG. The signoff run of the schematic right after the change gave -2.1% to
-1.0% of gain error and at most 0.14% of FS of supply shift over the four corners; the last run
gives -2.35% to -1.37% and at most 0.076%.
