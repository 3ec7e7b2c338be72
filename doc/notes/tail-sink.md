# Tail current 0.7% low

The lower pair's tail sink runs with only 0.35 V across it, while its diode sits at 0.76 V, so
I_EE came out 0.73% low at tt in the core testbench (`benches/blocks/core_tb.sp`, schematic) and
made most of the -1.3% gain error of the first signoff run. A longer L did not help
(W = 1000, L = 10 gave the same). The fix is a diode whose drain is held at the TAIL level, such as
a cascoded diode. It is open. The sink is now W = 250, L = 10 for a faster start-up, which adds
about 0.15% to the gain error (-1.62% at tt in the last signoff run).
