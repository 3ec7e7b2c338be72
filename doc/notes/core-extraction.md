# The drawn core's extraction carries its well junctions

Magic's extraction of the drawn core (`layout/core.tcl`, `signoff extract signoff/core.toml`) gives
each isolated p-well a capacitor to the deep n-well, which is VDD, of 120 aF per um2 of well (the
kit's `defaultoverlap pwell well dnwell dwell 120`). No junction is missing, so the estimated
junctions cj_sx ... cj_s2 left netlist/nowlan_quad.spice with the 100 fF wiring estimates:

| Well | Drawn area, perimeter | Extracted to VDD | Kit's pw2dn at ss_hot bias |
|---|---|---|---|
| SX | 45,207 um2, 851 um | 5.48 pF | 8.9 pF |
| S1, S2 | 22,913 um2, 641 um | 2.80 pF each | 4.6 pF each |
| SY, TAIL | 22,914 um2 | 2.75 pF each | 4.6 pF each |

The extracted capacitor is linear and counts area alone. The kit's pw2dn model at the wells' reverse
bias (about 3.9 V at ss_hot, 125 C) gives 0.19 fF/um2 and 0.23 fF/um of perimeter, about 1.6 times
more. The pw2dn diode itself can't stand in (doc/notes/pw2dn-diode.md). Adding the difference as
capacitors moved the ac bench at ss_hot from 338.9 to 330.4 kHz at Y = 0 and its worst Y from 62.6
to 60.1 kHz (extracted core of the first drawing, with one Y and one lower-pair unit a side,
2026-12-25); the project keeps Magic's figure. The table gives the wells of the present drawing
(two units a side on the Y pair and the lower pair), read from the extraction of
`signoff run signoff/nowlan_quad.toml` of 2026-12-25.

The deep n-well also has 17.1 pF to the substrate. The substrate ring taps only the substrate and
is on no port, so signoff names it untied_substrate and ties it to node 0, which is VSS in every
bench. It is the core's only substrate tap, so no second ground shares it.
