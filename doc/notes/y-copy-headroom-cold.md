# Y transconductor copy near triode at ss_cold

With eight unit pairs on each Y follower (I_M = 13.4 uA), the heavy copy MNC* of the Y
transconductor kept its drain at 0.38 V at ss_cold and X = Y = +FS, because the PMOS mirror diode,
its 2 R_U and the stacked cascode diode MPK* all sit above it. The copy ratio fell at full scale,
and the gain at Y = +-FS was -3.3% against -2.3% at small Y, with 0.44% of FS of Y nonlinearity
(Y sweep on an exploration netlist, schematic core).

Fix: the Y cascodes MPK* and MPL* at W = 150 um (nf = 2), three times their width, so their VSG
falls and the copy drain rises. The gain at Y = +-FS at ss_cold came to -2.7% and the Y
nonlinearity to 0.24% of FS on the same netlist. The cascodes' n-wells on VDD still cost the
copies their headroom at 4.5 V, which showed as supply shift (`doc/notes/supply-shift-cascode-body.md`).
