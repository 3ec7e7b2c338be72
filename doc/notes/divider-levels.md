# Diode source levels collapse at low Z

The first divider netlist put the transconductors on PBZ and changed nothing else. The X and Y diode
pairs then carried I_O Z / 1.2 V into R_SX and R_SY, so V_SX and V_SY fell to a third at Z = 0.4 V
(0.21 V and 0.12 V at tt). The lower pair's tail and the quad sources follow the diode sources down,
and at Z = 0.4 V the tail sink I_EE and the I_B sinks were left in triode. The best-fit gain error
against 1.2 Vx Vy Vref / Z^2 was -34.0% at Z = 0.4 V and -11.0% at Z = 0.6 V at tt, and at ss_cold
the output did not follow the inputs at all below Z = 1.2 V (divider dc sweeps of an exploration
netlist outside the project, schematic core, with the fill mirrors removed).

Fix: a level fill in the levels cell. A PBZ unit is taken from a copy of 0.94 units on Vref, and
the rest, u (0.94 - Z / Vref), is mirrored into SX (10 times) and SY (28 times), the unit counts of
2 I_O there, so R_SX and R_SY carry nearly the same current at every Z. The sink of 0.94 rather
than one unit keeps the fill off with Z tied to VREF: with a full unit, the mismatch between the
PBZ unit and the NMOS copy left 1.2 uA in the fill mirrors at tt, which the supply row paid for.
With the fill, V_SX and V_SY stay within about 11% of their Z = Vref levels at Z = 0.4 V, and the
gain error is -0.88% at Z = 0.4 V and -1.56% at Z = 1.2 V at tt (same netlist).
