# Divider start-up at Z = 0.4 V

At Z = 0.4 V the start-up cases with X = Y = +FS Z / 1.2 V settled in 48 to 81 us, worst at ss_cold
after the supply ramp (`signoff sim signoff/nowlan_quad.toml zstartup`, extracted core). A
transient of an exploration netlist (schematic core, ss_cold) showed why. The timer releases the
diode pairs about 5 us after the tail sink is on, whatever Z is, and the shorted X pair charges on
2 I_O, which is a third at Z = 0.4 V. At the release AX and BX were at 0.56 and 0.34 V against 1.29
and 1.19 V final. The weak X diode then charged its gate on I_O (1 - m) Z / 1.2 V, about 0.45 uA,
and the output sat clipped until about 60 us.

Fix: during the precharge the X part of the level fill, 10 u (0.94 - Z / Vref), goes into the shorted
X pair instead of SX. It reaches SX through the diodes, so SX keeps its level, and the X gates charge
on about 2 I_O of Z = Vref at every Z. With Z tied to VREF the fill carries nothing, so the
multiplier's start-up does not move. On the exploration netlist the worst case at Z = 0.4 V fell
from 71 to 40 us at ss_cold and to 24 to 30 us at the other corners.

The rest is the weak X diode's own settling. At Z = 0.4 V it carries about 0.45 uA at ss_cold on
about 50 pF, a time constant near 5 us, and 1% of FS at the output needs several of them. A release
that follows Z (a PBZ unit charging the timer) would charge the gates fully but leaves that settling,
so on the estimate it gains nothing over the fill, and it was not built. Reaching 20 us at Z = 0.4 V
needs about three times the X current at low Z.
