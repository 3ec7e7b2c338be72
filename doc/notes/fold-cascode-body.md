# Output fold cascode lost its headroom to body effect

With their bodies at VDD, the stacked PMOS cascodes of the output fold had a VSG of 1.46 V and left
the fold node at 1.38 V at VDD = 4.5 V. The mirror and cascode devices now sit in wells tied to
their own sources (W/L of 25 and 100), which removes the body effect.

The figures come from the core, levels and out testbench (`benches/blocks/core_tb.sp`, schematic,
the first one at 4.5 V).
