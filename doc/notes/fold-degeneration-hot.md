# Longer fold degeneration collapses the cascode at ss_hot

With the fold cascodes biased from their own branch (PK), the quad drain cascode keeps about 1 V at
ss_cold, so a try spent some of it on 1.5 times the fold degeneration (RMP*, RMN* at L = 543 um)
to cut the fold mirrors' share of the feedthrough from 0.29% to 0.23% of FS. At ss_hot
(4.5 V, resistors high) the heavy fold then dropped about 1.65 V at X = Y = +FS, the cascode kept
27 mV, and the gain at Y = +-FS fell by 13.8% (dc on an exploration netlist, schematic core).

Fix: none kept. RMP* and RMN* stay at L = 362 um. The PK branch scales its resistor with them, so
a later change of the fold degeneration moves PK along.
