# Impact ionization of short PMOS cascodes at ff

At the ff corner, pfet_g5v0d10v5 at L = 1.5 to 2 um shows an impact-ionization current of about
10% of the drain current at 1.9 V across the device. It is nearly zero at tt and ss. The
transconductor's output mirror with L = 2 um cascodes gave a mirror gain of 1.116 at ff and -40 C.

Fix: the transconductor's mirror cascodes use L = 4 um. The shared unit cascode MPC_u is still
L = 2 um and gives +7% of transconductance error at ff, -40 C and 5.5 V. It stays open until the
corners are closed (L = 4 um for MPC_u corrected it in a bench-only test).
