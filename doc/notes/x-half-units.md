# Half-width X unit sources move the gain at ss_cold

The first allocation halved the X transconductor by building its follower sources from six
half-width units (W/L 4/16 over 2/4) and its sink reference from a half-width unit. At tt the gain
error was -1.5%, but at ss_cold it reached -4.4% against the +-4% limit, with -5.1% at Y = +FS
(dc over X and Y sweeps on an exploration netlist of the same cells, schematic core). An operating
point showed the X shunt at 0.510 I_U at ss_cold instead of 0.500: the narrow units carry about 2%
more than half a full unit there, so I_M of X rose, m_x fell and the gain with it.

Fix: the X transconductor keeps the full units of the bias cell, so I_M of X stays 5 units exactly
as the master, and the X current is halved after the shunt. Each copy MNC is half the shunt's
width (W/L 15/20 against 30/20) and drives a 1:2 mirror of half-width devices with 4 R_U under each
source, so I_O of X is I_U. The gain error at ss_cold came back to -2.3% with the rest of the
redesign (`signoff sim signoff/nowlan_quad.toml dc --corner ss_cold`, extracted core).
