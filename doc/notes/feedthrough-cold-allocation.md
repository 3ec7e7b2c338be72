# Feedthrough at ss_cold after the first allocation

The first allocation (X copies at half the shunt into 1:2 mirrors, Y at m = 0.595) met the
feedthrough row at tt, 2.74% of FS over 30 samples (`signoff sim signoff/nowlan_quad.toml mc
--corner tt`, extracted core), but 40 samples at ss_cold on an exploration netlist of the same
cells gave 3.43% of FS (schematic core, outside the project). Weak-inversion offsets grow by
55/42 at -40 C, and the lower m_y, the halved lower pair and X diodes and the halved X copies all
raised the sigma of each point to 0.70 to 0.77% of FS.

Fix: the X path takes area that costs no bandwidth: full-size copies of the shunts into 1:1
mirrors with 4 R_U under each device, at the same supply. The Y sinks have twice their area, and
the fold degeneration is two parallel resistors. `make mc200` gives -2.88% of FS at ss_cold and
2.43% at tt over 200 samples (extracted core).
