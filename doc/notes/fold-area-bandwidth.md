# Larger fold mirrors cost the bandwidth at Y = +-FS

A try with the fold mirrors at four times their area (W/L 200/8 in place of 100/4) cut their share
of the feedthrough sigma from 0.29% to 0.20% of FS, but the worst-Y bandwidth at ss_hot fell from
about 344 to 254 kHz (ac on an exploration netlist, schematic core). With the mirror gates on the
fold input F, the light side of the fold at X = Y = +FS carries about 4 uA into four times the gate
capacitance, and that pole joins the Y path.

Fix: none kept. The fold mirrors stay at W/L 100/4.
