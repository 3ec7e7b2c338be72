# Cascode bias too close to the unit source's edge

PC was first planned 0.30 V below PB. That leaves the unit source MPB_u only 0.04 V above its
saturation voltage (0.41 V in the model), as the bias block testbench showed at tt on the
schematic. PC is made by a stack of series diode-connected devices of the unit size. With four
of them PC sat 0.56 V below PB. After the unit cascode grew to L = 4 um the stack has six, PC sits
0.81 V below PB and MPB_u has 0.35 V of margin (operating point of the whole schematic at tt).
`make blocks` shows a unit pair within 0.3% of I_U/5 with its drain at VDD - 0.8 V or at 1.0 V.
