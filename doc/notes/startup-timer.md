# Start-up held back by the precharge timer

Once the startup testbench judged OUTP, OUTN and their difference, the EN cases took 20.45 us at
ss_hot and 21.99 us at ss_cold against 20 us (schematic, after the bandwidth rework). A transient of
the EN case at ss_cold with inputs at zero, probed outside the project's testbenches, showed three
steps after EN rises at 10 us:

| Event | Time |
|---|---|
| bias settled (PB within 10 mV) | 19.7 us |
| precharge released (timer at the inverter threshold) | 26.5 us |
| timer at 0 V, output dips 10 mV | 31.5 us |
| output within 10 mV for good | 31.7 us |

The diode nodes had settled by 22.6 us, so the precharge ran about 4 us longer than needed. When
C_T reaches ground, the timer sink MTD leaves saturation, and its gate charge kicks the tail mirror
gate TG, so I_EE and both outputs dip for about a microsecond.

Fix: C_T is 32 by 32 um (about 2 pF) instead of 45 by 45 um, so the release and the timer's end
come earlier. Start-up then takes 16.4 us at ss_cold, 14.9 us at ss_hot and 12.6 us at tt (startup
testbench, schematic). Larger start-up devices in the bias cell gained another 1.5 us, but they
would conduct more at hot, fast corners in operation, and were not kept.
