# Follower VSG moved with its drain voltage

With L = 2 um, the PMOS followers' VSD swings about 1.2 V over the input range and VSG moved 6 mV,
which showed as -0.6% of transconductance error. The followers now use L = 4 um.

The follower loop then had 59 degrees of phase margin at +FS, because the source-node pole (follower
gm against well, gate and R_DEG capacitance) sits near 10 MHz. A 1.3 pF MIM capacitor on each
follower drain brings the worst margin to 67.6 degrees at tt.

The sink reference cascode fed its NMOS diode at about 1 V, far from the I_1 cascodes' drain
voltage, so its error did not track I_1. A diode-connected lift device now holds it near the
source-node level.

The figures come from the transconductor testbench and its loop-gain runs at tt on the schematic.
The signed-off follower margin is now 74.3 degrees or more over the corners (fvf bench, signoff run).
