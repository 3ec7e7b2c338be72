# Start-up slowed by the weak diode gates

Without a precharge the startup bench settled in 34.1 us after a supply ramp and 28.0 us after EN
rose, both with X = Y = +FS, against the 20 us limit (tt, schematic). The weak X diode carries about
1.6 uA at full scale, and its gate node holds the gate capacitance of one X diode and two quad
devices, so it settles with C/gm of about 2 us once it is near its level.

A start-up probe at tt (a transient of the schematic outside the project's benches) showed the
sequence. The tail sink's gate node carried three devices of
10,000 um2 and was charged by five unit currents, so TAIL stayed near 1.8 V until about 14 us.
When the sink turned on, TAIL and the quad sources fell by 1.5 V and dragged the diode gates down
through the gate capacitance of the lower pair and the quad. The weak diode nodes then had to
recover on 1.6 uA.

Fix: the levels cell shorts each diode pair (AX to BX, AY to BY) while a timer runs, so both gates
of a pair charge on 2 I_U and start from x = y = 0. The timer is a 4 pF MIM capacitor to VDD,
which follows the supply ramp and is held at VDD while EN is low. A one-finger copy of the tail
reference (about 1.9 uA) discharges it, so the release comes about 6 us after the tail sink is on,
whatever the order of supply and enable. The tail sink devices were cut to W = 250, L = 10
(W/L 25, a quarter of the gate area), so TAIL settles early. This cost about 0.15% of gain error.
A first timer, one unit current charging 6.3 pF, gave about the same start-up times but needed an
enable inverter and a unit source of its own.

Start-up now takes 19.0 us at tt, 15.5 us at ff_cold, 22.7 us at ss_cold and 23.4 us at ss_hot
(signoff run of the schematic). The slow corners still miss 20 us after EN, because their bias
restarts more slowly and the shorted pairs charge 130 pF on 2 I_U only. A boost current into the
shorted pairs during the precharge made the zero-input cases move and was not kept.
