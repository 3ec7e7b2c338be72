# Bias start-up stalled through PC

Pulling PB alone never started the bias loop. The cascode gates stayed at VDD while PC was high,
and the PC sink needs the OTA running. A second start-up device now pulls PC.

With the start-up devices sourced at the top of R_B they gave only (VREF - VT)/R_B, about 2 uA.
Depending on the split between PB and PC, PB either stalled near VDD - 1.15 V or fell to 0 V before
PC moved, and start-up from EN took 8.8 to 10.8 us. The devices now source into the middle tap of
R_B (0.6 V), with the PB device the larger, and the bias settles in about 3 us. In operation their
gate-source voltage is 0.6 V, so they are off without a standing current.

The figures come from the bias block testbench (`benches/blocks/bias_tb.sp`, tt, schematic).
