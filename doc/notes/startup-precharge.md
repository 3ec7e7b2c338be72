# Start-up misses 20 us without the diode precharge

The startup bench settles in 34.1 us after a supply ramp and 28.0 us after EN rises, both with
X = Y = +FS, against the 20 us limit (tt, schematic). The weak X diode carries about 1.6 uA at
full scale and its gate node holds the gate capacitance of one X diode and two quad devices.

The precharge of the four diode gates during start-up (finding R3 of the design review) is not
built yet, because it needs a start-up signal from the bias cell and switches on the core nets.
The row stays pending until it is.

A start-up probe at tt (supply ramp, X = +FS/2, Y = +FS) shows the sequence. The tail sink's gate
node carries three devices of 10,000 um2 and is charged by five unit currents, so TAIL stays near
1.8 V until about 14 us. When the sink turns on, TAIL falls by 1.5 V and drags the gates of the
lower pair down through their gate capacitance. The weak Y diode node (1.6 uA) falls to 0.1 V and
needs several microseconds to recover. A smaller sink (W = 100, L = 4) gained only 2 us and cost
0.7% of gain error, so it was not taken.
