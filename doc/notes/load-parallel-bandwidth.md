# Parallel load strings cost the bandwidth

To cut the load resistors' share of the feedthrough, R_L was built as two parallel strings of six
2 R_U segments each, four times the area. The worst-Y bandwidth at ss_hot fell from 326 to 300 kHz
(`signoff run signoff/nowlan_quad.toml`, extracted core, together with the other offset changes
of that run), because the poly of the strings adds its substrate capacitance to the 2 pF on each
output and the output pole sits near 825 kHz.

Fix: R_L is one string of six R_U again. The fold degeneration, whose nodes carry no signal pole,
keeps its two parallel resistors. The worst-Y bandwidth is 316 kHz.
