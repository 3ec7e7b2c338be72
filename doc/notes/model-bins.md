# Kit model bins do not scale with width

The nfet_g5v0d10v5 model picks its bin from the total width. At L = 2 um a device of W = 1000 um
carried 5.5 times the current of one of W = 100 um at equal bias, not 10 times, and a single
instance above about 1010 um finds no bin at all.

These figures come from single-device ngspice runs at tt.

Fix: every matched or ratioed device is built from identical instances (same W, L and nf), and a
ratio is a count of instances. The core uses W = 1000 um with nf = 10 throughout.
