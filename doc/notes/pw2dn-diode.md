# Well junction diodes pull the core to ground

The p-well to deep n-well junctions of the core were first drawn as the kit's
sky130_fd_pr__model__parasitic__diode_pw2dn. In ngspice 45 with the combined library, that model
pulled its anode to ground: with 19.2 uA fed into SX through 34 kohm, SX sat at a few millivolts
and the whole multiplier lost its gain (-98% in the dc bench). With area or perimeter alone the
operating point failed with a singular matrix. (dc bench at tt and a lone-diode run, schematic.)

Fix: the diodes are left out of the core schematic. The top netlist carried the estimated junction
capacitance of each p-well as a capacitor to VDD (the deep n-well) until the core was drawn. The
extraction of the drawn core now carries each junction as a capacitor to VDD, and the estimates have
left the top netlist (doc/notes/core-extraction.md). The transconductors' schematics carried the
n-well junctions of their followers and mirror cascodes as the kit's ps2dn diodes until the two
cells were drawn. Magic extracts that diode only from a drawn diode layer, so LVS against those
schematics failed. The diodes have left `xschem/gmx.sch` and `xschem/gm.sch`, and the extraction of
`layout/gmx.tcl` and `layout/gm.tcl` carries each n-well as a capacitor to the substrate
(doc/notes/transconductor-extraction.md).
