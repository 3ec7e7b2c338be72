# Start-up misses 20 us without the diode precharge

The startup bench settles in 29.9 us after a supply ramp and 24.2 us after EN rises, both with
X = Y = +FS, against the 20 us limit (tt, schematic). The weak X diode carries about 1.6 uA at
full scale and its gate node holds the gate capacitance of one X diode and two quad devices.

The precharge of the four diode gates during start-up (finding R3 of the design review) is not
built yet, because it needs a start-up signal from the bias cell and switches on the core nets.
The row stays pending until it is.
