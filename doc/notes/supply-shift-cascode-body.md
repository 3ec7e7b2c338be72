# Output shift over the supply from the transconductor cascodes' body effect

After the allocation the first sign-off run gave a supply_shift of 1.32% of FS at ss_cold and 0.91%
at ff_cold against 0.5% (`signoff run signoff/nowlan_quad.toml`, extracted core). At X = Y = +FS the
full-scale output rose from 0.973 V at 4.5 V to 0.987 V at 5.5 V. An operating point at ss_cold
showed the heavy copy MNCN of the Y transconductor at 0.43 V and that of the X transconductor at
0.57 V at 4.5 V, against 1.40 V and 1.56 V at 5.5 V: the stacked cascode diodes MPK* had their
n-wells on VDD, so 2.3 V of source-to-body voltage raised their VSG to about 1.8 V, and the copies'
drain voltage, hence their current, followed the supply.

Fix: the cascodes MPK* and MPL* of both transconductors sit in n-wells of their own, tied to their
sources, with the wells' junctions in the schematics. The supply shift came to 0.06% of FS at
ss_cold (`signoff sim signoff/nowlan_quad.toml psr --corner ss_cold`, extracted core) and 0.21% in
the last sign-off run.

A later try with 3 R_U under each Y mirror device, for 0.1% of FS less feedthrough sigma, took back
0.27 V of that headroom and gave 0.45% of FS at ss_cold. It was not kept.
