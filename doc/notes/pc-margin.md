# Cascode bias too close to the unit source's edge

PC was first planned 0.30 V below PB. That leaves the unit source MPB_u only 0.04 V above its
saturation voltage (0.41 V in the model). PC is now made by four series diode-connected devices of
the unit size, about 0.56 V below PB, which gives 0.24 V of margin and still lets a unit pair
deliver within 0.05% with its drain at VDD - 0.8 V.
