# Start-up slowed by the weak diode gates

Without a precharge the startup bench settled in 34.1 us after a supply ramp and 28.0 us after EN
rose, both with X = Y = +FS, against the 20 us limit (tt, schematic). The weak X diode carries about
1.6 uA at full scale, and its gate node holds the gate capacitance of one X diode and two quad
devices, so it settles with C/gm of about 2 us once it is near its level.

A start-up probe at tt showed the sequence. The tail sink's gate node carried three devices of
10,000 um2 and was charged by five unit currents, so TAIL stayed near 1.8 V until about 14 us.
When the sink turned on, TAIL and the quad sources fell by 1.5 V and dragged the diode gates down
through the gate capacitance of the lower pair and the quad. The weak diode nodes then had to
recover on 1.6 uA.

Fix: the levels cell shorts each diode pair (AX to BX, AY to BY) while a timer runs, so both gates
of a pair charge on 2 I_U and start from x = y = 0. The timer is one unit current into a 6.3 pF
MIM capacitor, reset while EN is low, and releases the pairs about 8 us after the bias is up. The
tail sink devices were cut to W = 250, L = 10 (W/L 25, a quarter of the gate area), so TAIL
settles before the release. This cost about 0.15% of gain error.

Start-up now takes 18.6 us at tt, 15.5 us at ff_cold, 22.2 us at ss_cold and 23.0 us at ss_hot
(signoff run of the schematic). The slow corners still miss 20 us, because their bias comes up
later and their weak diodes settle more slowly. A timer that follows the bias settling, or a
precharge to each gate's own level, is the next step.
