# Extracted fingers slowed every sweep of the whole multiplier

With gmx, gm, core and out extracted by Magic, `make signoff` took 13.7 minutes and 91 CPU minutes
(2026-12-25), so `.ci/run` would have taken more than 15. Magic extracts every finger as a device
of its own: the core's 30 transistors came out as 320, and the four cells as 558 against 91 in
their schematics. ngspice spent 20 of the 28 s of one dc sweep (41 points at tt) loading the
matrix, that is, evaluating the devices. With the core's schematic in place of its extraction the
same sweep took 14.7 s.

Under the kit's HSPICE compatibility (ngbehavior=hsa, which signoff sets) Newton does not continue
from the previous point of a DC sweep: every point is solved like a fresh operating point, so each
takes about 560 iterations of gmin stepping instead of about 50. Neither itl1, itl2, gminsteps nor
rshunt changed that (iterations counted with `rusage`), so the cost per iteration had to fall.

Fix: `make extracted` writes Magic's netlist of each drawn cell with `signoff extract`, and
`measure/fingers.py` merges the fingers that share model, W, L and all four nets, with drain and
source in either order, into one device with m and mult equal to their count. m multiplies the
device, and mult scales the kit's mismatch sigma by 1/sqrt(mult), as the fingers drawn apart give.
Each merged device carries its fingers' mean junction areas and perimeters, and every capacitor of
the extraction is kept. The multiplier's and the divider's configurations name the merged netlists
as `extracted`, and signoff matches them against the schematics.

| Netlist of the four cells | Transistors | One dc sweep at tt | V(OUTP) - V(OUTN) |
|---|---|---|---|
| Magic's extraction | 558 | 28.1 s | reference |
| fingers merged | 91 | 7.0 s | within 3 uV at every point |

`make signoff` then took 7.7 minutes and 35 CPU minutes, with every configuration at SIGNOFF PASS
(2026-12-25).
